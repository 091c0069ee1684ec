Fagra measure test: conduction guard
* =============================================================================
* measure_conducting.sp  Known conducting and dead states for conducting.spi
* =============================================================================

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------
* 1.6 to 3.3 V into 1 Gohm draws 1.6 to 3.3 nA. VREF rises from 0.416 to
* 0.433 V, so against a flat 0.8 V VO the lowest current and the lowest
* VO - VREF fall at opposite ends. The other nodes fail at one end only.
vsup       sup        0  2.5
rsup       sup        0  1g
vvo        vo         0  0.8
bvref      vref       0  v = 0.4 + 0.01 * v(sup)
bvofirst   vo_first   0  v = v(sup) < 1.65 ? 0.45 : 0.8
bvolast    vo_last    0  v = v(sup) > 3.25 ? 0.6 : 0.8
bidfirst   idd_first  0  v = v(sup) < 1.65 ? 0.5e-9 : 2e-9
bidlast    idd_last   0  v = v(sup) > 3.25 ? 0.5e-9 : 2e-9

.control
set num_threads=1
dc vsup 1.6 3.3 0.1

* The fragment uses up its inputs, so every case sets all three.
let conducting_idd  = -i(vsup)
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_sweep ok=$&conducting_ok idd_low=$&conducting_idd_low gap_low=$&conducting_gap_low"

let conducting_idd  = -i(vsup)
let conducting_vo   = v(vo_first)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_sweep_gap_first ok=$&conducting_ok gap_low=$&conducting_gap_low"

let conducting_idd  = -i(vsup)
let conducting_vo   = v(vo_last)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_sweep_gap_last ok=$&conducting_ok gap_low=$&conducting_gap_low"

let conducting_idd  = v(idd_first)
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_sweep_idd_first ok=$&conducting_ok idd_low=$&conducting_idd_low"

let conducting_idd  = v(idd_last)
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_sweep_idd_last ok=$&conducting_ok idd_low=$&conducting_idd_low"

* not a number at one point inside the sweep
let cond_inf  = 1e300 * 1e300
let cond_nan  = cond_inf - cond_inf
let conducting_idd      = -i(vsup)
let conducting_idd[9]   = cond_nan
let conducting_vo       = v(vo)
let conducting_vref     = v(vref)
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_sweep_nan_idd ok=$&conducting_ok"

let conducting_idd      = -i(vsup)
let conducting_vo       = v(vo)
let conducting_vo[9]    = cond_nan
let conducting_vref     = v(vref)
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_sweep_nan_vo ok=$&conducting_ok"

* one VREF for a whole sweep, and a VREF one point short
let conducting_idd  = -i(vsup)
let conducting_vo   = v(vo)
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_sweep_one_vref ok=$&conducting_ok"

let conducting_idd  = -i(vsup)
let conducting_vo   = v(vo)
let conducting_vref = v(vref)[0,16]
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_sweep_short_vref ok=$&conducting_ok"

* -----------------------------------------------------------------------------
* Operating points
* -----------------------------------------------------------------------------
* slow, 0 C, 1.6 V
let conducting_idd  = 4.1e-9
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op ok=$&conducting_ok idd_low=$&conducting_idd_low gap_low=$&conducting_gap_low"

* zero-current state with the kick armed
let conducting_idd  = 16.7e-9
let conducting_vo   = 0.03
let conducting_vref = 0.01
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_dead_kick ok=$&conducting_ok gap_low=$&conducting_gap_low"

* stuck low state, VO a little above VREF
let conducting_idd  = 72e-9
let conducting_vo   = 0.28
let conducting_vref = 0.22
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_stuck_low ok=$&conducting_ok"

let conducting_idd  = 28e-12
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_low_current ok=$&conducting_ok idd_low=$&conducting_idd_low"

* either side of the floor and of the gap
let conducting_idd  = 1.05e-9
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_above_floor ok=$&conducting_ok"

let conducting_idd  = 0.95e-9
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_below_floor ok=$&conducting_ok"

let conducting_idd  = 4.1e-9
let conducting_vo   = 0.715
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_above_gap ok=$&conducting_ok gap_low=$&conducting_gap_low"

let conducting_idd  = 4.1e-9
let conducting_vo   = 0.705
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_below_gap ok=$&conducting_ok"

* VO and VREF swapped, and the current's sign
let conducting_idd  = 4.1e-9
let conducting_vo   = 0.41
let conducting_vref = 0.8
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_swapped ok=$&conducting_ok"

let conducting_idd  = -4.1e-9
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_negative ok=$&conducting_ok"

let conducting_idd  = cond_nan
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_nan_idd ok=$&conducting_ok"

let conducting_idd  = 4.1e-9
let conducting_vo   = 0.8
let conducting_vref = cond_nan
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_op_nan_vref ok=$&conducting_ok"

* -----------------------------------------------------------------------------
* Missing or garbled inputs after a conducting call
* -----------------------------------------------------------------------------
* Each case first passes the conducting op, so anything the fragment leaves
* behind from that call would let the missing input pass.
let conducting_idd  = 4.1e-9
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_no_idd ok=$&conducting_ok"

let conducting_idd  = 4.1e-9
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
let conducting_idd  = 4.1e-9
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_no_vo ok=$&conducting_ok"

let conducting_idd  = 4.1e-9
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
let conducting_idd  = 4.1e-9
let conducting_vo   = 0.8
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_no_vref ok=$&conducting_ok"

let conducting_idd  = 4.1e-9
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_no_inputs ok=$&conducting_ok"

* a word where VO belongs: the let fails and leaves no vector
let conducting_idd  = 4.1e-9
let conducting_vo   = 0.8
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
let conducting_idd  = 4.1e-9
let conducting_vo   = "high"
let conducting_vref = 0.41
.include $ROOT/benches/lib/conducting.spi
echo "measure: cond_garbled_vo ok=$&conducting_ok"
.endc
.end
