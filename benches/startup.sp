Fagra start-up after a supply ramp
* =============================================================================
* startup.sp  VO and VREF start-up time after a supply ramp
* =============================================================================
.include $ROOT/cells/fagra_core.spice
.include $ROOT/cells/fagra_follower.spice

.param ramp = 100u
.csparam ramp = {ramp}

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
* The op uses the dc value, the transient the ramp from zero.
vsup  vsup  0    dc {vdd} pwl(0 0 {ramp} {vdd})
rsup  vsup  vdd  20
vss2  vss2  0    0
xdut  vdd 0 vss2 vo vref vbp loop loop  fagra_core
cload vref  0    2p

* follower tail gate: the next stage on vbp, test mode off
xfol  vdd 0 vbp vdd 0 0 0  fagra_follower

.nodeset v(vo)=0.8 v(vref)=0.4 v(vbp)={vdd-0.5} v(loop)={vdd-0.5}

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Final values from a conducting op
* -----------------------------------------------------------------------------
* Kept as variables: the op plot is out of reach once the transient runs.
op
let idd = -i(vsup)
print idd
set vo_op   = "$&v(vo)"
set vref_op = "$&v(vref)"

let conducting_idd  = idd
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi
set conducting_op = "$&conducting_ok"

* -----------------------------------------------------------------------------
* Ramp
* -----------------------------------------------------------------------------
let tstop = ramp + 6m
set tstop = "$&tstop"
* The step cap is a hundredth of the ramp, between 1 and 10 us. With a 10 us
* cap the solver doubled its steps through a 100 us ramp at sf, 0 C, 3.3 V
* and stopped on a time step too small after a 7 us step; so did mismatch
* sample 20 at typical after a 1 us ramp (design notes, note 33).
let tmax = min(10u, max(1u, ramp / 100))
set tmax = "$&tmax"
tran 0.1u $tstop 0 $tmax

let idd_end = -i(vsup)[length(time) - 1]
print idd_end

* -----------------------------------------------------------------------------
* Settling of VO and VREF
* -----------------------------------------------------------------------------
* The op must be the state that the record ends in, as well as conducting.
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = $vo_op
let match_vref_op   = $vref_op
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi

if ($conducting_op gt 0) and (match_ok gt 0)
  let settle_from = ramp
  let settle_band = 0.01

  let pair_vo_wave    = v(vo)
  let pair_vo_final   = $vo_op
  let pair_vref_wave  = v(vref)
  let pair_vref_final = $vref_op
  .include $ROOT/benches/lib/settle_pair.spi

  if pair_ok
    let vo_ms   = pair_vo_time * 1e3
    let vref_ms = pair_vref_time * 1e3
    let start_ms = pair_time * 1e3
    echo "vo_start_ms = $&vo_ms"
    echo "vref_start_ms = $&vref_ms"
    echo "start_ms = $&start_ms"
  end
else
  echo "no start time: the op does not conduct, or is not the state the record ends in"
end
.endc
.end
