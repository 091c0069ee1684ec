Fagra first-stage output loop
* =============================================================================
* stage1_loop.sp  Return ratio of the first-stage output loop
* =============================================================================
.include $ROOT/cells/fagra_core.spice
.include $ROOT/cells/fagra_follower.spice

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
vdd    sup       0  {vdd}
rsup   sup       vdd  20
vss2   vss2      0  0
xdut   vdd 0 vss2 vo vref vbp loop_out loop_in  fagra_core
cload  vref      0  2p

* follower tail gate: the next stage on vbp, test mode off
xfol  vdd 0 vbp vdd 0 0 0  fagra_follower

* Middlebrook probe in the loop wire
vprobe loop_out  loop_in  dc 0 ac 1
iprobe 0         loop_in  dc 0 ac 0

.nodeset v(vo)=0.8 v(vref)=0.4 v(vbp)={vdd-0.5} v(loop_out)={vdd-0.5} v(loop_in)={vdd-0.5}

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Conduction at the op
* -----------------------------------------------------------------------------
op
let idd = -i(vdd)
print idd
set idd_op = "$&idd"

* An armed kick draws nanoamps in the zero-current state, so VO must stand
* clear of VREF as well.
let vo_gap = v(vo) - v(vref)
set vo_gap_op = "$&vo_gap"

* -----------------------------------------------------------------------------
* Return ratio
* -----------------------------------------------------------------------------
ac dec 20 0.01 100meg
let rr_tv = -v(loop_out) / v(loop_in)
set rr_tvplot = $curplot

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.01 100meg
let rr_ti = -i(vprobe) / (i(vprobe) + 1)
.include $ROOT/benches/lib/return_ratio.spi

if ($idd_op gt 0.4e-9) and ($vo_gap_op gt 0.2)
  if rr_ok
    echo "loop_gain_db = $&rr_dc_db"
    echo "unity_gain_hz = $&rr_ugf"
    echo "phase_margin_deg = $&rr_pm"
  end
else
  echo "loop not conducting at the op: supply current $idd_op A"
end
.endc
.end
