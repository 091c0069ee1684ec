Fagra whole circuit with its controller
* =============================================================================
* top.sp  Whole circuit under ripple, with test-mode frames
* =============================================================================
.include $ROOT/cells/fagra_core.spice
.include $ROOT/cells/fagra_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* -----------------------------------------------------------------------------
* Main supply through the cell and wiring
* -----------------------------------------------------------------------------
.param edge   = 5n
.param ripple = {vdd > 2.45 ? -0.1 : 0.1}

* The 100 mV ripple is added below the supply at the top of the range and
* above it at the bottom, so the pin stays inside 1.6 to 3.3 V.
vsrc   src   0    pwl(0 0  10u 0  110u {vdd})
vrip   rip   src  pulse(0 {ripple} 6m 20n 20n 480n 1u 1000)
rsrc   rip   vdd  20

* -----------------------------------------------------------------------------
* Logic supply, reset and tester
* -----------------------------------------------------------------------------
vvddl  vddl    0  pwl(0 0  1.11m 0  1.21m {vddl})
* The controller has no supply until VDDL rises, so its reset reads unknown
* (mid-rail into a bridge with a band) until then and low after it. Icarus
* needs that unknown-to-low edge: an async reset held low from time zero
* would never fire in the model, though it holds a powered flop in silicon.
vrst   rst_src 0  pwl(0 0.6  1.11m 0.6  1.15m 0  1.3m 0  {1.3m+edge} {vddl})
vtck   tck_src 0  pulse(0 {vddl} 7.105m {edge} {edge} {5u-edge} 10u)
.include $ROOT/benches/top_frames.inc

rrst   rst_src rst_n  1k
rtck   tck_src tck    1k
rtm    tm_src  tm     1k

* -----------------------------------------------------------------------------
* Controller
* -----------------------------------------------------------------------------
abridge_in  [tck tm]  [tck_d tm_d]  bridge_in
abridge_rst [rst_n]   [rst_n_d]      bridge_rst
actrl       [tck_d rst_n_d tm_d]  [vo_d vref_d out_d gnd_d]  ctrl_logic
abridge_out [vo_d vref_d out_d gnd_d]  [c_vo c_vref c_out c_gnd]  bridge_out

* One threshold for both levels: a band in between turns a clock edge into
* two rising edges on the Verilog side.
.model bridge_in  adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model bridge_rst adc_bridge in_low=0.3 in_high=0.9 rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n

* ngspice folds this line to lower case. signoff runs the deck beside a
* lower-case link to this image, so the project path may hold upper case.
.model ctrl_logic d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/ctrl/fagra_ctrl.vvp"]

xbvo   s_vo   c_vo   vddl 0  sg13g2_buf_1
xbvr   s_vref c_vref vddl 0  sg13g2_buf_1
xbout  s_out  c_out  vddl 0  sg13g2_buf_1
xbgnd  s_gnd  c_gnd  vddl 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
* Circuit and loads
* -----------------------------------------------------------------------------
xtop   vdd vddl 0 vref pad s_vo s_vref s_out s_gnd  fagra_top
cref   vref  0  2p
cpad   pad   0  30p

* -----------------------------------------------------------------------------
* Reference copy at its operating point
* -----------------------------------------------------------------------------
* A second macro on a steady supply, test mode off, holds the conducting
* operating point for the whole record. The main circuit's settling after its
* supply ramp is read against it, not against the main record itself.
vsref  sref    0  {vdd}
rsref  sref    vdd_op  20
vlref  vddl_op 0  {vddl}
xop    vdd_op vddl_op 0 vref_op pad_op 0 0 0 0  fagra_top
crop   vref_op 0  2p
cpop   pad_op  0  30p
.nodeset v(xop.vo)={0.8} v(vref_op)={0.4}

.control
set num_threads=1

* The co-simulated controller runs once per deck, so the whole bench is one
* transient and its test-off reference is taken from the record itself.
tran 200n 12m

* record for the datasheet's curves
set wr_singlescale
set wr_vecnames
wrdata frames.txt v(vdd) v(xtop.vo) v(vref) v(pad)
let failures = 0
meas tran vdd_set find v(src) at=5m
let high = 0.5 * vdd_set

* -----------------------------------------------------------------------------
* Test-off reference before the ripple
* -----------------------------------------------------------------------------
meas tran vref_ref avg v(vref)    from=5.5m to=6m
meas tran vo_ref   avg v(xtop.vo) from=5.5m to=6m
meas tran idd_sink avg i(vsrc)    from=5m   to=6m
let idd_ref = -idd_sink
echo "top: before the ripple VO $&vo_ref V, VREF $&vref_ref V, supply $&idd_ref A"

* A started reference conducts and holds VO at least 0.3 V above VREF; the
* low-current state that a failed start leaves has VO close to VREF.
let conducting_idd  = idd_ref
let conducting_vo   = vo_ref
let conducting_vref = vref_ref
.include $ROOT/benches/lib/conducting.spi
let started = conducting_ok
if started eq 0
  let failures = failures + 1
  echo "top: reference not started"
end

* -----------------------------------------------------------------------------
* Settling after the supply ramp
* -----------------------------------------------------------------------------
* VREF against the copy's operating point, over the record up to the ripple.
meas tran op_idd_sink avg i(vsref)     from=5m to=6m
meas tran op_vo       avg v(xop.vo)    from=5m to=6m
meas tran op_vref     avg v(vref_op)   from=5m to=6m
let conducting_idd  = -op_idd_sink
let conducting_vo   = op_vo
let conducting_vref = op_vref
.include $ROOT/benches/lib/conducting.spi
let op_ok = conducting_ok

let before_ripple = vecmax((time le 6m) * vector(length(time)))
let settle_wave   = v(vref)[0,before_ripple]
let settle_final  = op_vref
let settle_from   = 110u
let settle_band   = 0.01
.include $ROOT/benches/lib/settle.spi
let settled = settle_ok and op_ok
if settled
  let settle_ms = settle_time * 1e3
  echo "top: VREF within 1% of the operating point $&op_vref V from $&settle_ms ms after the ramp"
else
  let failures = failures + 1
  echo "top: no settling time, operating point conducting $&op_ok, record settled $&settle_ok"
end

* -----------------------------------------------------------------------------
* Start-up, then hold under ripple
* -----------------------------------------------------------------------------
let vref_gap = abs(v(vref) - vref_ref)
let vo_gap   = abs(v(xtop.vo) - vo_ref)
meas tran vref_start max vref_gap from=5.11m to=6m
meas tran vref_dev   max vref_gap from=6m    to=7.1m
meas tran vo_dev     max vo_gap   from=5.11m to=7.1m
let vref_start_error = vref_start / vref_ref * 100
let vref_hold_error  = vref_dev / vref_ref * 100
let vo_hold_error    = vo_dev / vo_ref * 100
if vref_start_error > 1
  let failures = failures + 1
  echo "top: VREF not within 1% by 5 ms after the ramp, $&vref_start_error %"
end
if vref_hold_error > 1
  let failures = failures + 1
  echo "top: VREF off its test-off value by $&vref_hold_error % under ripple"
end
if vo_hold_error > 1
  let failures = failures + 1
  echo "top: VO off its test-off value by $&vo_hold_error %"
end

* supply kept inside the range under ripple
* The range is checked on the source with its ripple, ahead of the 20 ohm. The
* pin itself also carries the circuit's own switching current, which pulls it
* down by up to 2 mV for a few ns as a level shifter flips; it is printed.
meas tran src_min min v(rip) from=0.2m to=12m
meas tran src_max max v(rip) from=0.2m to=12m
meas tran pin_min min v(vdd) from=0.2m to=12m
meas tran pin_max max v(vdd) from=0.2m to=12m
echo "top: source with ripple from $&src_min to $&src_max V, pin from $&pin_min to $&pin_max V"
if (src_min < 1.6 - 1e-6) or (src_max > 3.3 + 1e-6)
  let failures = failures + 1
  echo "top: supply with ripple outside 1.6 to 3.3 V"
end

* gates stay open while VDDL is late and under reset
meas tran early_vo   max v(xtop.h_vo)   from=0.2m to=7.1m
meas tran early_vref max v(xtop.h_vref) from=0.2m to=7.1m
meas tran early_out  max v(xtop.h_out)  from=0.2m to=7.1m
meas tran early_gnd  max v(xtop.h_gnd)  from=0.2m to=7.1m
let early = max(max(early_vo, early_vref), max(early_out, early_gnd))
echo "top: highest enable before the frames $&early V"
if early > 0.1 * vdd_set
  let failures = failures + 1
end

* wrong key leaves the mux open
meas tran wrong_out max v(xtop.h_out) from=7.1m to=7.5m
meas tran wrong_vo  max v(xtop.h_vo)  from=7.1m to=7.5m
if max(wrong_out, wrong_vo) > high
  let failures = failures + 1
  echo "top: a gate closed after the wrong key"
end

* no pair closes together at any time
let pair_inputs = v(xtop.h_vo) * v(xtop.h_vref)
let pair_pad    = v(xtop.h_out) * v(xtop.h_gnd)
meas tran both_inputs max pair_inputs from=0.2m to=12m
meas tran both_pad    max pair_pad    from=0.2m to=12m
if max(both_inputs, both_pad) > high * high
  let failures = failures + 1
  echo "top: two gates of one pair closed together"
end

* selections through the follower, only where the test path is specified
meas tran pad_vo   find v(pad) at=9.40m
meas tran pad_vref find v(pad) at=11.35m
meas tran pad_gnd  find v(pad) at=11.95m
meas tran sel_vo   find v(xtop.h_vo)   at=8.5m
meas tran sel_vref find v(xtop.h_vref) at=10.5m
let pad_vo_error   = abs(pad_vo - vo_ref) * 1000
let pad_vref_error = abs(pad_vref - vref_ref) * 1000
echo "top: pad $&pad_vo V for VO, $&pad_vref V for VREF, $&pad_gnd V grounded"
if (sel_vo < high) or (sel_vref < high)
  let failures = failures + 1
  echo "top: an input gate did not close"
end
if vdd_set > 2.45
  if (pad_vo_error > 12) or (pad_vref_error > 12)
    let failures = failures + 1
    echo "top: pad error $&pad_vo_error mV for VO, $&pad_vref_error mV for VREF"
  end
end
if abs(pad_gnd) > 0.005
  let failures = failures + 1
end

* -----------------------------------------------------------------------------
* VO ceiling, VO headroom and VREF in test mode
* -----------------------------------------------------------------------------
* VO supplies lv devices, so its highest value counts from time zero, through
* start-up, ripple and every frame. A sentinel that a failed meas leaves in
* place, or a record that stops before 12 ms, gives no figure and counts as
* a failure.
let record_until = 12m
.include $ROOT/benches/lib/record.spi

let vo_headroom  = v(xtop.vo) - v(vref)
let vo_peak      = -1
let headroom_low = -10
meas tran vo_peak      max v(xtop.vo)  from=0     to=12m
meas tran headroom_low min vo_headroom from=5.11m to=12m

let exc_wave      = v(vref)
let exc_reference = vref_ref
let exc_from      = 7.1m
let exc_to        = 12m
.include $ROOT/benches/lib/excursion.spi
let vref_swing = exc_excursion

let ceiling_ok = 0
echo "top: VO at most $&vo_peak V, at least $&headroom_low V above VREF, VREF within $&vref_swing V of its test-off value in test mode"
if (record_ok eq 0) or (vo_peak lt 0) or (headroom_low lt -9) or (exc_ok eq 0)
  let failures = failures + 1
  echo "top: VO or VREF record not measured"
else
  let ceiling_ok = 1
  if (vo_peak gt 1.3) or (headroom_low lt 0.3)
    let failures = failures + 1
    echo "top: VO outside 1.3 V or closer than 0.3 V to VREF"
  end
end

* -----------------------------------------------------------------------------
* Follower tail current
* -----------------------------------------------------------------------------
* The supply current with the follower settled, less the test-off current,
* is the tail current, because the level shifters and the enable gate are
* static and neither input draws current once fin has settled.
let tail_ok         = 0
let frame_vo_sink   = 1
let frame_vref_sink = 1
meas tran frame_vo_sink   avg i(vsrc) from=9.21m to=9.40m
meas tran frame_vref_sink avg i(vsrc) from=11.16m to=11.35m
if (frame_vo_sink ge 0) or (frame_vref_sink ge 0) or (record_ok eq 0)
  let failures = failures + 1
  echo "top: supply current in test mode not measured"
else
  let tail_vo   = (-frame_vo_sink - idd_ref) * 1e9
  let tail_vref = (-frame_vref_sink - idd_ref) * 1e9
  echo "top: follower tail $&tail_vo nA on VO, $&tail_vref nA on VREF"

  * lower of the two frames
  let worse_a    = tail_vo
  let worse_b    = tail_vref
  let worse_high = 0
  .include $ROOT/benches/lib/worse.spi
  let tail_ok  = worse_ok
  let tail_low = worse_value
  if tail_ok eq 0
    let failures = failures + 1
  end
end

* supply current with test mode off, before the ripple
let idd = idd_ref * 1e9
let vref_v = vref_ref
let vo_v   = vo_ref

* Every figure needs a started core: a dead record's VO stays low under any
* ceiling, and the others are read against its test-off values.
if started
  echo "vref_v = $&vref_v"
  echo "vo_v = $&vo_v"
  echo "idd_na = $&idd"
  echo "vref_hold_error_pct = $&vref_hold_error"
  if settled
    echo "settle_ms = $&settle_ms"
  end
  if ceiling_ok
    let vref_excursion = vref_swing * 1000
    echo "vo_max_v = $&vo_peak"
    echo "vo_above_vref_min_v = $&headroom_low"
    echo "vref_test_excursion_mv = $&vref_excursion"
  end
  if tail_ok
    echo "follower_tail_na = $&tail_low"
  end
end
echo "failures = $&failures"
.endc
.end
