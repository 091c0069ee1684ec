Fagra main supply current
* =============================================================================
* idd.sp  Main supply current, averaged at the end of a transient
* =============================================================================
.include $ROOT/cells/fagra_core.spice
.include $ROOT/cells/fagra_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vsup  vsup  0    pwl(0 0 100u {vdd})
rsup  vsup  vdd  20
vvddl vddl  0    pwl(0 0 1.1m 0 1.2m {vddl})

* -----------------------------------------------------------------------------
* Test mode off
* -----------------------------------------------------------------------------
vsel  sel   0    0
xbvo  s_vo   sel  vddl 0  sg13g2_buf_1
xbvr  s_vref sel  vddl 0  sg13g2_buf_1
xbout s_out  sel  vddl 0  sg13g2_buf_1
xbgnd s_gnd  sel  vddl 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
xdut  vdd vddl 0 vref pad s_vo s_vref s_out s_gnd  fagra_top
cref  vref  0  2p
cpad  pad   0  30p

.control
set num_threads=1

* A transient rather than an op: a failed op would silently fall back to one.
* Keep the step at 1 us. With 10 us steps ngspice stopped in the supply ramp
* (timestep too small at node vdd) in up to half of the runs.
tran 1u 8m 0 1u

* -----------------------------------------------------------------------------
* Average over the last 1 ms
* -----------------------------------------------------------------------------
* A failed meas keeps the value set before it, so zero means no figure.
let idd_sink = 0
meas tran idd_sink avg i(vsup) from=7m to=8m
let idd_avg = -idd_sink
print idd_avg

* conduction at the record's end
let last            = length(time) - 1
let conducting_idd  = idd_avg
let conducting_vo   = v(xdut.vo)[last]
let conducting_vref = v(vref)[last]
.include $ROOT/benches/lib/conducting.spi

if conducting_ok
  let idd_na = idd_avg * 1e9
  echo "idd_na = $&idd_na"
end
.endc
.end
