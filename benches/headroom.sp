Fagra stage-1 headroom and output ceiling
* =============================================================================
* headroom.sp  Stage-1 output range, headroom and stage-2 current
* =============================================================================
.include $ROOT/cells/fagra_core.spice
.include $ROOT/cells/fagra_follower.spice

.csparam vdd_nominal = {vdd}

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
* The dc sweep moves the dc value; each transient record alters the PWL.
vsup  vsup  0    dc {vdd} pwl(0 0 1u 3.3)
rsup  vsup  vdd  20
vss2  vss2  0    0
xdut  vdd 0 vss2 vo vref vbp loop loop  fagra_core
cload vref  0    2p

* follower tail gate: the next stage on vbp, test mode off
xfol  vdd 0 vbp vdd 0 0 0  fagra_follower

* stage-2 inversion probe: a copy of the zero-Vgs device at its drain and
* source voltages, same size as XLV in fagra_stage2, its gate swept apart
edcopy  dcopy  0      vo     0  1
escopy  scopy  0      vref   0  1
vgcopy  gcopy  scopy  0
vdcopy  dcopy  dprobe 0
xlvcopy dprobe gcopy  scopy  0  sg13_lv_nmos w=150u l=10u ng=12

.nodeset v(vo)=0.8 v(vref)=0.4 v(vbp)={vdd-0.5} v(loop)={vdd-0.5}

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Supply sweep
* -----------------------------------------------------------------------------
dc vsup 1.6 3.3 0.05

let idd = -i(vsup)
print idd
let idd_low = vecmin(idd)
set idd_low = "$&idd_low"

let vo_max_dc         = vecmax(v(vo))
let vo_above_vref_v   = vecmin(v(vo) - v(vref))
let stage2_current_na = vecmin(i(vss2)) * 1e9
let vg_headroom_v     = vecmin(v(vdd) - v(xdut.x1.vg))
set vo_max_dc = "$&vo_max_dc"

* VO of the conducting sweep at 3.3 V and at the corner's supply, which each
* record must reach, so a record stuck in a low state gives no ceiling
let last          = length(v(vo)) - 1
let vo_dc_top     = v(vo)[last]
let gap           = abs(v(vdd) - vdd_nominal)
let nearest       = vecmax((gap le vecmin(gap)) * vector(length(gap)))
let vo_dc_nominal = v(vo)[nearest]
set vo_dc_top     = "$&vo_dc_top"
set vo_dc_nominal = "$&vo_dc_nominal"

if $idd_low gt 0.4e-9
  echo "vo_above_vref_v = $&vo_above_vref_v"
  echo "stage2_current_na = $&stage2_current_na"
  echo "vg_headroom_v = $&vg_headroom_v"
else
  echo "loop not conducting in the sweep: lowest supply current $idd_low A"
end

* -----------------------------------------------------------------------------
* Stage-2 inversion coefficient
* -----------------------------------------------------------------------------
* At the corner's supply. The gate sweep keeps the core at its operating
* point, and the later records read only variables.
if $idd_low gt 0.4e-9
  let probe_current = i(vdcopy)[nearest]
  set probe_current = "$&probe_current"
  dc vgcopy -0.2 1.6 2m
  let inv_gate    = v(gcopy) - v(scopy)
  let inv_drain   = i(vdcopy)
  let inv_current = $probe_current
  .include $ROOT/benches/lib/inversion.spi
  if inv_ok > 0
    echo "stage2_inversion = $&inv_coefficient"
  end
end

* -----------------------------------------------------------------------------
* Supply ramps and dip
* -----------------------------------------------------------------------------
* Each record keeps its VO peak and end current in variables, since every
* transient leaves the earlier plots out of reach.
alter @vsup[pwl] = [ 0 0 1u 3.3 ]
tran 1u 6m 0 10u
let peak = vecmax(v(vo))
let idd_end = -i(vsup)[length(time) - 1]
set vo_max_ramp_1u = "$&peak"
set idd_ramp_1u    = "$&idd_end"
let settle_wave  = v(vo)
let settle_final = $vo_dc_top
let settle_from  = 1u
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
set reached_ramp_1u = "$&settle_ok"

alter @vsup[pwl] = [ 0 0 100u 3.3 ]
tran 1u 6m 0 10u
let peak = vecmax(v(vo))
let idd_end = -i(vsup)[length(time) - 1]
set vo_max_ramp_100u = "$&peak"
set idd_ramp_100u    = "$&idd_end"
let settle_wave  = v(vo)
let settle_final = $vo_dc_top
let settle_from  = 100u
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
set reached_ramp_100u = "$&settle_ok"

let high = vdd_nominal
set high = "$&high"
alter @vsup[pwl] = [ 0 $high 1m $high 1.1m 0.8 2.1m 0.8 2.2m $high ]
tran 1u 8m 0 10u
let peak = vecmax(v(vo))
let idd_start = -i(vsup)[0]
let idd_end = -i(vsup)[length(time) - 1]
set vo_max_dip    = "$&peak"
set idd_dip_start = "$&idd_start"
set idd_dip       = "$&idd_end"
let settle_wave  = v(vo)
let settle_final = $vo_dc_nominal
let settle_from  = 2.2m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
set reached_dip = "$&settle_ok"

echo "vo_max_dc_v = $vo_max_dc"
echo "vo_max_ramp_1u_v = $vo_max_ramp_1u"
echo "vo_max_ramp_100u_v = $vo_max_ramp_100u"
echo "vo_max_dip_v = $vo_max_dip"
echo "idd_end_ramp_1u = $idd_ramp_1u"
echo "idd_end_ramp_100u = $idd_ramp_100u"
echo "idd_start_dip = $idd_dip_start"
echo "idd_end_dip = $idd_dip"
echo "headroom: records within 1% of the sweep's VO at their end: ramp 1u $reached_ramp_1u, ramp 100u $reached_ramp_100u, dip $reached_dip"

* -----------------------------------------------------------------------------
* Highest VO over the sweep and the records
* -----------------------------------------------------------------------------
let vo_max_v = $vo_max_dc
if $vo_max_ramp_1u gt vo_max_v
  let vo_max_v = $vo_max_ramp_1u
end
if $vo_max_ramp_100u gt vo_max_v
  let vo_max_v = $vo_max_ramp_100u
end
if $vo_max_dip gt vo_max_v
  let vo_max_v = $vo_max_dip
end

let conducting = ($idd_low gt 0.4e-9) and ($idd_ramp_1u gt 0.4e-9) and ($idd_ramp_100u gt 0.4e-9)
let conducting = conducting and ($idd_dip_start gt 0.4e-9) and ($idd_dip gt 0.4e-9)
let reached    = ($reached_ramp_1u gt 0) and ($reached_ramp_100u gt 0) and ($reached_dip gt 0)
if conducting and reached
  echo "vo_max_v = $&vo_max_v"
else
  echo "loop not conducting, or a record not back on the sweep's VO: no VO ceiling"
end
.endc
.end
