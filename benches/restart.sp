Fagra restart after a supply dip
* =============================================================================
* restart.sp  VO and VREF restart time after a dip to 0.8 V
* =============================================================================
.include $ROOT/cells/fagra_core.spice
.include $ROOT/cells/fagra_follower.spice

.param dip  = 1m
.param up   = 3m
.param edge = 100u
.param low  = 0.8
.param back = {edge}
.csparam dip  = {dip}
.csparam up   = {up}
.csparam edge = {edge}
.csparam back = {back}

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
* The op uses the dc value, the transient the ramp from zero.
vsup  vsup  0    dc {vdd} pwl(0 0  {edge} {vdd}  {up} {vdd}  {up+edge} {low}
+                         {up+edge+dip} {low}  {up+edge+dip+back} {vdd})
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
* Dip and return
* -----------------------------------------------------------------------------
* The 20 us step cap keeps a 1 s hold, or a 1 s return, to about 50 000
* points; the circuit is quiet during both and the edges are breakpoints.
* A 0.1 us first step: with 1 us, ss devices with bcs passives stopped on a
* time step too small at 20 us into the first ramp.
let tstop = up + edge + dip + back + 6m
set tstop = "$&tstop"
tran 0.1u $tstop 0 20u

let idd_end = -i(vsup)[length(time) - 1]
print idd_end

* -----------------------------------------------------------------------------
* Settling of VO and VREF from the supply's return
* -----------------------------------------------------------------------------
* The op must be the state that the record ends in, as well as conducting.
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = $vo_op
let match_vref_op   = $vref_op
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi

if ($conducting_op gt 0) and (match_ok gt 0)
  let settle_from = up + edge + dip + back
  let settle_band = 0.01

  let pair_vo_wave    = v(vo)
  let pair_vo_final   = $vo_op
  let pair_vref_wave  = v(vref)
  let pair_vref_final = $vref_op
  .include $ROOT/benches/lib/settle_pair.spi

  if pair_ok
    let vo_ms   = pair_vo_time * 1e3
    let vref_ms = pair_vref_time * 1e3
    let restart_ms = pair_time * 1e3
    echo "vo_restart_ms = $&vo_ms"
    echo "vref_restart_ms = $&vref_ms"
    echo "restart_ms = $&restart_ms"
  end
else
  echo "no restart time: the op does not conduct, or is not the state the record ends in"
end
.endc
.end
