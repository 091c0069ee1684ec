Fagra level shifter
* =============================================================================
* lshift.sp  Level shifter power-up, toggles and static current
* =============================================================================
.include $ROOT/cells/fagra_lshift.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Resolve pA: the default abstol of 1 pA would hide the static current. At
* 1 fA, ngspice crawled at 0.5 ns steps through millisecond records of
* settled nodes at ss and sf, 0 C, 3.3 V (design notes, note 25).
.option abstol=1e-14

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* VDDL stays at 0 V for 1 ms after VDD starts, as an absent logic supply.
* Later it collapses in 10 us with in high, and returns after 300 us.
vsup   sup   0  pwl(0 0  10u 0  110u {vdd})
rsup   sup   vdd  20
vvddl  vddl  0  pwl(0 0  1m 0   1.1m {vddl}  3.6m {vddl}  3.61m 0  3.9m 0  4.0m {vddl})

* -----------------------------------------------------------------------------
* Input from a kit buffer on VDDL
* -----------------------------------------------------------------------------
.param edge = 1n
vset   set   0  pwl(0 0
+                   1.5m 0  {1.5m+edge} {vddl}  1.8m {vddl}  {1.8m+edge} 0
+                   2.1m 0  {2.1m+edge} {vddl}  2.4m {vddl}  {2.4m+edge} 0
+                   2.7m 0  {2.7m+edge} {vddl}  3.0m {vddl}  {3.0m+edge} 0
+                   3.3m 0  {3.3m+edge} {vddl})
xbuf   in    set   vddl 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
* The cell's own VDDL current, apart from the buffer's, through a meter.
vmeter vddl  vddl_cell  0
xdut   vdd vddl_cell 0 in out out_b  fagra_lshift
cout   out   0  20f
coutb  out_b 0  20f

.control
set num_threads=1

tran 10n 4.3m 0 1u

let failures = 0
let vdd_end  = v(vdd)[length(time) - 1]
let vddl_end = v(vddl)[length(time) - 1]
let low_max  = 0.1 * vdd_end
let high_min = 0.9 * vdd_end
let half     = 0.5 * vdd_end
let half_l   = 0.5 * vddl_end
set half   = "$&half"
set half_l = "$&half_l"

* -----------------------------------------------------------------------------
* Power-up without VDDL
* -----------------------------------------------------------------------------
* A failed meas keeps the value set before it, so each preset fails its check.
let out_up = vdd_end
meas tran out_up max v(out) from=0 to=1m
let outb_up = 0
meas tran outb_up find v(out_b) at=0.95m
if out_up ge low_max
  let failures = failures + 1
  echo "check failed: out reached $&out_up V during power-up without VDDL"
end
if outb_up le high_min
  let failures = failures + 1
  echo "check failed: out_b at $&outb_up V before VDDL rises"
end

* -----------------------------------------------------------------------------
* VDDL rise with in low
* -----------------------------------------------------------------------------
let out_vddl = vdd_end
meas tran out_vddl max v(out) from=1m to=1.5m
let outb_vddl = 0
meas tran outb_vddl find v(out_b) at=1.45m
if out_vddl ge low_max
  let failures = failures + 1
  echo "check failed: out reached $&out_vddl V as VDDL rose"
end
if outb_vddl le high_min
  let failures = failures + 1
  echo "check failed: out_b at $&outb_vddl V after VDDL rose"
end

* -----------------------------------------------------------------------------
* Levels in each input state
* -----------------------------------------------------------------------------
let out_high_v = vdd_end
let out_low_v  = 0
foreach at 1.75m 2.35m 2.95m 3.55m 4.25m
  let out_at  = -1
  let outb_at = -1
  meas tran out_at  find v(out)   at=$at
  meas tran outb_at find v(out_b) at=$at
  if out_at lt out_high_v
    let out_high_v = out_at
  end
  if out_at le high_min or outb_at ge low_max or outb_at lt 0
    let failures = failures + 1
    echo "check failed: out $&out_at V, out_b $&outb_at V at $at with in high"
  end
end
foreach at 2.05m 2.65m 3.25m
  let out_at  = vdd_end
  let outb_at = -1
  meas tran out_at  find v(out)   at=$at
  meas tran outb_at find v(out_b) at=$at
  if out_at gt out_low_v
    let out_low_v = out_at
  end
  if out_at ge low_max or outb_at le high_min
    let failures = failures + 1
    echo "check failed: out $&out_at V, out_b $&outb_at V at $at with in low"
  end
end
echo "lshift_out_high_v = $&out_high_v"
echo "lshift_out_low_v = $&out_low_v"

* -----------------------------------------------------------------------------
* Delays, both edges of both outputs
* -----------------------------------------------------------------------------
* Targets are searched from 1.2 ms, past the out_b rise at power-up.
let delay_worst = 0
let edge_count = 1
while edge_count le 3
  set edge = "$&edge_count"
  let out_rise  = 1
  let out_fall  = 1
  let outb_fall = 1
  let outb_rise = 1
  meas tran out_rise  trig v(in) val=$half_l rise=$edge targ v(out)   val=$half rise=$edge td=1.2m
  meas tran out_fall  trig v(in) val=$half_l fall=$edge targ v(out)   val=$half fall=$edge td=1.2m
  meas tran outb_fall trig v(in) val=$half_l rise=$edge targ v(out_b) val=$half fall=$edge td=1.2m
  meas tran outb_rise trig v(in) val=$half_l fall=$edge targ v(out_b) val=$half rise=$edge td=1.2m
  foreach delay out_rise out_fall outb_fall outb_rise
    if $delay gt delay_worst
      let delay_worst = $delay
    end
    if $delay le 0
      let failures = failures + 1
      echo "check failed: $delay of edge $edge ahead of its input"
    end
  end
  let edge_count = edge_count + 1
end
if delay_worst ge 1u
  let failures = failures + 1
  echo "check failed: worst delay $&delay_worst s, or an edge missing"
end

* -----------------------------------------------------------------------------
* VDDL collapse with in high
* -----------------------------------------------------------------------------
* out must fall within 10 us of VDDL leaving its range (90% of its level),
* and stay low with out_b high until VDDL returns.
let vddl_edge = 0.9 * vddl_end
set vddl_edge = "$&vddl_edge"
let vddl_loss = 1
meas tran vddl_loss trig v(vddl) val=$vddl_edge fall=1 targ v(out) val=$half fall=1 td=3.5m
if vddl_loss le 0 or vddl_loss ge 10u
  let failures = failures + 1
  echo "check failed: out fell $&vddl_loss s after VDDL, or not at all"
end
let out_loss  = vdd_end
let outb_loss = 0
meas tran out_loss  max v(out)   from=3.62m to=3.9m
meas tran outb_loss min v(out_b) from=3.62m to=3.9m
if out_loss ge low_max or outb_loss le high_min
  let failures = failures + 1
  echo "check failed: out up to $&out_loss V, out_b down to $&outb_loss V without VDDL"
end
let lshift_vddl_loss_ns = vddl_loss * 1e9
echo "lshift_vddl_loss_ns = $&lshift_vddl_loss_ns"

* -----------------------------------------------------------------------------
* Edge count over the whole run
* -----------------------------------------------------------------------------
* Three input pulses give three pulses on each output. The fourth input pulse
* is ended by the VDDL collapse and starts again on its return. out_b also
* rises once with VDD. Any other crossing of mid-rail is a glitch.
let out_hi  = v(out) gt half
let outb_hi = v(out_b) gt half
let points  = length(out_hi)
let out_step  = out_hi[1,points-1] - out_hi[0,points-2]
let outb_step = outb_hi[1,points-1] - outb_hi[0,points-2]
let out_rises  = mean(out_step gt 0) * length(out_step)
let out_falls  = mean(out_step lt 0) * length(out_step)
let outb_rises = mean(outb_step gt 0) * length(outb_step)
let outb_falls = mean(outb_step lt 0) * length(outb_step)
* Counts come from a mean, so compare them to half an edge.
if abs(out_rises - 5) gt 0.5 or abs(out_falls - 4) gt 0.5 or abs(outb_rises - 5) gt 0.5 or abs(outb_falls - 5) gt 0.5
  let failures = failures + 1
  echo "check failed: out rose $&out_rises and fell $&out_falls times, out_b rose $&outb_rises and fell $&outb_falls times"
end
let lshift_delay_ns = delay_worst * 1e9
echo "lshift_delay_ns = $&lshift_delay_ns"

* -----------------------------------------------------------------------------
* Static VDD current, settled states
* -----------------------------------------------------------------------------
* Each window ends where VDDL or in next moves: first without VDDL, then
* with in low and in high, and last after the VDDL collapse.
let static_worst = 0
foreach window 0.9m 1.4m 2.0m 2.3m 2.6m 2.9m 3.5m 3.8m
  let to_time = $window + 100u
  set to_time = "$&to_time"
  let idd_sink = 1
  meas tran idd_sink avg i(vsup) from=$window to=$to_time
  if idd_sink eq 1
    let failures = failures + 1
    echo "check failed: no static current from $window"
  end
  if abs(idd_sink) gt static_worst
    let static_worst = abs(idd_sink)
  end
end
if static_worst ge 1n
  let failures = failures + 1
  echo "check failed: static current $&static_worst A"
end
let lshift_static_pa = static_worst * 1e12
echo "lshift_static_pa = $&lshift_static_pa"

let vddl_high = 1
let vddl_low  = 1
meas tran vddl_high avg i(vmeter) from=2.9m to=3.0m
meas tran vddl_low  avg i(vmeter) from=2.6m to=2.7m
let lshift_static_vddl_pa = abs(vddl_high) * 1e12
if abs(vddl_low) gt abs(vddl_high)
  let lshift_static_vddl_pa = abs(vddl_low) * 1e12
end
echo "lshift_static_vddl_pa = $&lshift_static_vddl_pa"

echo "failures = $&failures"
.endc
.end
