Fagra main supply current
* =============================================================================
* idd.sp  Main supply current, averaged at the end of a transient
* =============================================================================
* Core only for now: the row asks for the top circuit with test mode off,
* and this bench moves to it once the top-level cells exist.
.include $ROOT/cells/fagra_core.spice

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
vsup  vsup  0    pwl(0 0 100u {vdd})
rsup  vsup  vdd  20
vss2  vss2  0    0
xdut  vdd 0 vss2 vo vref vbp loop loop  fagra_core
cload vref  0    2p

.control
set num_threads=1

* A transient rather than an op: a failed op would silently fall back to one.
tran 1u 8m 0 10u

* -----------------------------------------------------------------------------
* Average over the last 1 ms
* -----------------------------------------------------------------------------
* A failed meas keeps the value set before it, so zero means no figure.
let idd_sink = 0
meas tran idd_sink avg i(vsup) from=7m to=8m
let idd_avg = -idd_sink
print idd_avg

if idd_avg gt 0.4e-9
  let idd_na = idd_avg * 1e9
  echo "idd_na = $&idd_na"
else
  echo "loop not conducting: mean supply current $&idd_avg A over the last 1 ms"
end
.endc
.end
