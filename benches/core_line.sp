Fagra core line sensitivity
* =============================================================================
* core_line.sp  VREF line sensitivity of the core alone
* =============================================================================
.include $ROOT/cells/fagra_core.spice

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
vdd   sup   0  {vdd}
rsup  sup   vdd  20
vss2  vss2  0  0
xdut  vdd 0 vss2 vo vref vbp loop loop  fagra_core
cload vref  0  2p

* The loop has a zero-current solution, so start the solver near the
* conducting state.
.nodeset v(vo)=0.8 v(vref)=0.4 v(vbp)={vdd-0.5} v(loop)={vdd-0.5}

.control
set num_threads=1
dc vdd 1.6 3.3 0.05

* supply current at each point
let idd = -i(vdd)
print idd

* conduction at every point
let conducting_idd  = idd
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi

if conducting_ok
  let box_wave = v(vref)
  let box_span = 1.7
  .include $ROOT/benches/lib/box_spread.spi
  if box_ok
    let ls = box_spread * 100
    echo "ls_pct_per_v = $&ls"
  end
end
.endc
.end
