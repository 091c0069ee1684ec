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
xlvcopy dprobe gcopy  scopy  0  sg13_lv_nmos w=150u l=10u ng=6

.nodeset v(vo)=0.8 v(vref)=0.4 v(vbp)={vdd-0.5} v(loop)={vdd-0.5}

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Supply sweep
* -----------------------------------------------------------------------------
dc vsup 1.6 3.3 0.05

let idd = -i(vsup)
print idd

let conducting_idd  = idd
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi
set sweep_ok = "$&conducting_ok"

let vo_max_dc         = vecmax(v(vo))
let vo_above_vref_v   = vecmin(v(vo) - v(vref))
let stage2_current_na = vecmin(i(vss2)) * 1e9
let vg_headroom_v     = vecmin(v(vdd) - v(xdut.x1.vg))
set vo_max_dc = "$&vo_max_dc"

* VO and VREF of the conducting sweep at 3.3 V and at the corner's supply,
* where each record must end
let last            = length(v(vo)) - 1
let gap             = abs(v(vdd) - vdd_nominal)
let nearest         = vecmax((gap le vecmin(gap)) * vector(length(gap)))
let vo_dc_top       = v(vo)[last]
let vref_dc_top     = v(vref)[last]
let vo_dc_nominal   = v(vo)[nearest]
let vref_dc_nominal = v(vref)[nearest]
set vo_dc_top       = "$&vo_dc_top"
set vref_dc_top     = "$&vref_dc_top"
set vo_dc_nominal   = "$&vo_dc_nominal"
set vref_dc_nominal = "$&vref_dc_nominal"

* VO's gain from the supply between 1.6 and 1.7 V, as a magnitude: VO falls
* towards 1.6 V where stage 1 leaves regulation, and either sign is a loss
* of regulation. Both points must lie on the sweep.
let low_gap    = abs(v(vdd) - 1.6)
let high_gap   = abs(v(vdd) - 1.7)
let low_index  = vecmax((low_gap le vecmin(low_gap)) * vector(length(low_gap)))
let high_index = vecmax((high_gap le vecmin(high_gap)) * vector(length(high_gap)))
let gain_ok    = (low_gap[low_index] lt 1e-3) and (high_gap[high_index] lt 1e-3)
let vo_gain_low_mv_per_v = 0
if gain_ok
  let vo_low  = v(vo)[low_index]
  let vo_high = v(vo)[high_index]
  let vo_gain_low_mv_per_v = abs(vo_high - vo_low) / (v(vdd)[high_index] - v(vdd)[low_index]) * 1e3
  echo "headroom: VO $&vo_low V at 1.6 V and $&vo_high V at 1.7 V"
end

if $sweep_ok gt 0
  echo "vo_above_vref_v = $&vo_above_vref_v"
  echo "stage2_current_na = $&stage2_current_na"
  echo "vg_headroom_v = $&vg_headroom_v"
  if gain_ok
    echo "vo_gain_low_mv_per_v = $&vo_gain_low_mv_per_v"
  else
    echo "headroom: the sweep holds no points at 1.6 and 1.7 V, no low-supply gain"
  end
end

* -----------------------------------------------------------------------------
* Stage-2 inversion coefficient
* -----------------------------------------------------------------------------
* At the corner's supply. The gate sweep solves the core again at each step,
* so it must conduct there too; the later records read only variables.
if $sweep_ok gt 0
  let probe_current = i(vdcopy)[nearest]
  set probe_current = "$&probe_current"
  dc vgcopy -0.2 1.6 2m

  let conducting_idd  = -i(vsup)
  let conducting_vo   = v(vo)
  let conducting_vref = v(vref)
  .include $ROOT/benches/lib/conducting.spi

  let inv_gate    = v(gcopy) - v(scopy)
  let inv_drain   = i(vdcopy)
  let inv_current = $probe_current
  .include $ROOT/benches/lib/inversion.spi
  if (inv_ok > 0) and (conducting_ok > 0)
    echo "stage2_inversion = $&inv_coefficient"
  end
end

* -----------------------------------------------------------------------------
* Supply ramps and dip
* -----------------------------------------------------------------------------
* Each record keeps its VO peak and end current in variables, since every
* transient leaves the earlier plots out of reach. A record counts when it
* ends conducting, within 1% of the sweep's VO and VREF at its supply.
alter @vsup[pwl] = [ 0 0 1u 3.3 ]
tran 1u 6m 0 10u
let peak = vecmax(v(vo))
let last = length(time) - 1
let idd_end = -i(vsup)[last]
set vo_max_ramp_1u = "$&peak"
set idd_ramp_1u    = "$&idd_end"

let conducting_idd  = idd_end
let conducting_vo   = v(vo)[last]
let conducting_vref = v(vref)[last]
.include $ROOT/benches/lib/conducting.spi
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = $vo_dc_top
let match_vref_op   = $vref_dc_top
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
let reached = conducting_ok * match_ok
set reached_ramp_1u = "$&reached"

alter @vsup[pwl] = [ 0 0 100u 3.3 ]
tran 1u 6m 0 10u
let peak = vecmax(v(vo))
let last = length(time) - 1
let idd_end = -i(vsup)[last]
set vo_max_ramp_100u = "$&peak"
set idd_ramp_100u    = "$&idd_end"

let conducting_idd  = idd_end
let conducting_vo   = v(vo)[last]
let conducting_vref = v(vref)[last]
.include $ROOT/benches/lib/conducting.spi
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = $vo_dc_top
let match_vref_op   = $vref_dc_top
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
let reached = conducting_ok * match_ok
set reached_ramp_100u = "$&reached"

* The dip starts from the transient's own op at the corner's supply, which
* must conduct as well.
let high = vdd_nominal
set high = "$&high"
alter @vsup[pwl] = [ 0 $high 1m $high 1.1m 0.8 2.1m 0.8 2.2m $high ]
tran 1u 8m 0 10u
let peak = vecmax(v(vo))
let last = length(time) - 1
let idd_start = -i(vsup)[0]
let idd_end = -i(vsup)[last]
set vo_max_dip    = "$&peak"
set idd_dip_start = "$&idd_start"
set idd_dip       = "$&idd_end"

let conducting_idd  = idd_start
let conducting_vo   = v(vo)[0]
let conducting_vref = v(vref)[0]
.include $ROOT/benches/lib/conducting.spi
let started = conducting_ok

let conducting_idd  = idd_end
let conducting_vo   = v(vo)[last]
let conducting_vref = v(vref)[last]
.include $ROOT/benches/lib/conducting.spi
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = $vo_dc_nominal
let match_vref_op   = $vref_dc_nominal
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
let reached = started * conducting_ok * match_ok
set reached_dip = "$&reached"

echo "headroom: records conducting and on the sweep's VO and VREF at their end: ramp 1u $reached_ramp_1u, ramp 100u $reached_ramp_100u, dip $reached_dip"
if $sweep_ok gt 0
  echo "vo_max_dc_v = $vo_max_dc"
end
if $reached_ramp_1u gt 0
  echo "vo_max_ramp_1u_v = $vo_max_ramp_1u"
  echo "idd_end_ramp_1u = $idd_ramp_1u"
end
if $reached_ramp_100u gt 0
  echo "vo_max_ramp_100u_v = $vo_max_ramp_100u"
  echo "idd_end_ramp_100u = $idd_ramp_100u"
end
if $reached_dip gt 0
  echo "vo_max_dip_v = $vo_max_dip"
  echo "idd_start_dip = $idd_dip_start"
  echo "idd_end_dip = $idd_dip"
end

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

let counted = ($sweep_ok gt 0) and ($reached_ramp_1u gt 0) and ($reached_ramp_100u gt 0) and ($reached_dip gt 0)
if counted
  echo "vo_max_v = $&vo_max_v"
else
  echo "headroom: the sweep or a record not conducting, or a record not back on the sweep's VO and VREF: no VO ceiling"
end
.endc
.end
