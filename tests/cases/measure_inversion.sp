Fagra measure test: inversion fragment
* =============================================================================
* measure_inversion.sp  Inversion coefficient of a known device law
* =============================================================================
* The device follows I = IS ln^2(1 + exp((VG - VT0) / (2 n UT))) with IS
* 100 nA, VT0 0.3 V and n UT 35 mV. The sweep's peak gm/ID, at 0 V, is
* 0.68% under the weak-inversion limit, so gm/ID falls to half of it at the
* law's IC of 2.5985 and the fragment reads 2 / 2.5985 of the law's own.
vgate  gate   0      0
vmeter drain  0      0
bdev   0      drain  i = 100n * ln(1 + exp((v(gate) - 0.3) / 0.07))^2

.control
set num_threads=1
dc vgate 0 1.2 1m
let drain = i(vmeter)
let gate  = v(gate)
let n     = length(gate)

* -----------------------------------------------------------------------------
* Known coefficients
* -----------------------------------------------------------------------------
* 0.31185 nA at 0.1 V and 270.08 nA at 0.4 V
let inv_gate    = gate
let inv_drain   = drain
let inv_current = 0.31185426e-9
.include $ROOT/benches/lib/inversion.spi
echo "measure: inv_weak ok=$&inv_ok ic=$&inv_coefficient"

let inv_gate    = gate
let inv_drain   = drain
let inv_current = 270.07680e-9
.include $ROOT/benches/lib/inversion.spi
echo "measure: inv_moderate ok=$&inv_ok ic=$&inv_coefficient"

* -----------------------------------------------------------------------------
* Inputs that must fail
* -----------------------------------------------------------------------------
let inv_gate    = -gate
let inv_drain   = drain
let inv_current = 0.31185426e-9
.include $ROOT/benches/lib/inversion.spi
echo "measure: inv_falling_gate ok=$&inv_ok"

* sweep ends at 0.25 V, short of the half point
let inv_gate    = gate[0,250]
let inv_drain   = drain[0,250]
let inv_current = 0.31185426e-9
.include $ROOT/benches/lib/inversion.spi
echo "measure: inv_short ok=$&inv_ok"

let inv_gate    = gate
let inv_drain   = drain
let inv_current = 0
.include $ROOT/benches/lib/inversion.spi
echo "measure: inv_no_current ok=$&inv_ok"

let inv_gate    = gate
let inv_current = 0.31185426e-9
.include $ROOT/benches/lib/inversion.spi
echo "measure: inv_no_drain ok=$&inv_ok"
.endc
.end
