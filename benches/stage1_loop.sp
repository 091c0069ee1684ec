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

let conducting_idd  = idd
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi
set conducting_op = "$&conducting_ok"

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

if $conducting_op gt 0
  if rr_ok
    echo "loop_gain_db = $&rr_dc_db"
    echo "unity_gain_hz = $&rr_ugf"
    echo "phase_margin_deg = $&rr_pm"
  end
end
.endc
.end
