Fagra temperature coefficient
* =============================================================================
* tc.sp  VREF temperature coefficient of the core, box method
* =============================================================================
.include $ROOT/cells/fagra_core.spice
.include $ROOT/cells/fagra_follower.spice

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
vdd   sup   0  {vdd}
rsup  sup   vdd  20
vss2  vss2  0  0
xdut  vdd 0 vss2 vo vref vbp loop loop  fagra_core
cload vref  0  2p

* follower tail gate: the next stage on vbp, test mode off
xfol  vdd 0 vbp vdd 0 0 0  fagra_follower

.nodeset v(vo)=0.8 v(vref)=0.4 v(vbp)={vdd-0.5} v(loop)={vdd-0.5}

.control
set num_threads=1
dc temp 0 70 2

* record for the datasheet's curves
set wr_singlescale
set wr_vecnames
wrdata vref_temp.txt v(vref)

* supply current at each point
let idd = -i(vdd)
print idd

* conduction at every temperature
let conducting_idd  = idd
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi

if conducting_ok
  let box_wave = v(vref)
  let box_span = 70
  .include $ROOT/benches/lib/box_spread.spi
  if box_ok
    let tc = box_spread * 1e6
    echo "tc_ppm_per_c = $&tc"
  end
end
.endc
.end
