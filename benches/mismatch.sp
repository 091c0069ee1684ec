Fagra VREF mismatch sample
* =============================================================================
* mismatch.sp  VREF of one mismatch sample at the op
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
op

let idd = -i(vdd)
print idd

let conducting_idd  = idd
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi

if conducting_ok
  let vref_v = v(vref)
  let vo_v   = v(vo)
  echo "vref_v = $&vref_v"
  echo "vo_v = $&vo_v"
end
.endc
.end
