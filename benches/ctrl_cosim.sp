Fagra test-mode controller in Icarus through d_cosim
* =============================================================================
* ctrl_cosim.sp  Controller co-simulation into IHP buffers
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vddl     = 1.2
.param tck_half = 5u
.param edge     = 5n
.csparam vddl   = {vddl}

* -----------------------------------------------------------------------------
* Supplies and tester sources
* -----------------------------------------------------------------------------
vvddl  vddl    0  {vddl}

vtck   tck_src 0  pulse(0 {vddl} {tck_half} {edge} {edge} {tck_half - edge} {2 * tck_half})
vrst   rst_src 0  pwl(0 0  12u 0  12.005u {vddl})

* TM moves while TCK is low: frames with their stop bits on rising edges 3
* to 22 (key F4A7, select 01), 50 to 69 (key F4A7, select 10) and 95 to 114
* (key F5A7, select 01)
vtm    tm_src  0  pwl(
+ 0u 0  30u 0  30.005u {vddl}  80u {vddl}  80.005u 0  90u 0
+ 90.005u {vddl}  100u {vddl}  100.005u 0  120u 0  120.005u {vddl}  130u {vddl}
+ 130.005u 0  140u 0  140.005u {vddl}  150u {vddl}  150.005u 0  170u 0
+ 170.005u {vddl}  200u {vddl}  200.005u 0  210u 0  210.005u {vddl}  230u {vddl}
+ 230.005u 0  500u 0  500.005u {vddl}  550u {vddl}  550.005u 0  560u 0
+ 560.005u {vddl}  570u {vddl}  570.005u 0  590u 0  590.005u {vddl}  600u {vddl}
+ 600.005u 0  610u 0  610.005u {vddl}  620u {vddl}  620.005u 0  640u 0
+ 640.005u {vddl}  680u {vddl}  680.005u 0  690u 0  690.005u {vddl}  700u {vddl}
+ 700.005u 0  950u 0  950.005u {vddl}  1000u {vddl}
+ 1000.005u 0  1010u 0  1010.005u {vddl}  1020u {vddl}  1020.005u 0  1030u 0
+ 1030.005u {vddl}  1050u {vddl}  1050.005u 0  1060u 0  1060.005u {vddl}  1070u {vddl}
+ 1070.005u 0  1090u 0  1090.005u {vddl}  1120u {vddl}  1120.005u 0  1130u 0
+ 1130.005u {vddl}  1150u {vddl}  1150.005u 0 )

rtck   tck_src tck    1k
rrst   rst_src rst_n  1k
rtm    tm_src  tm     1k

* -----------------------------------------------------------------------------
* Controller
* -----------------------------------------------------------------------------
abridge_in  [tck rst_n tm]  [tck_d rst_n_d tm_d]  bridge_in
actrl       [tck_d rst_n_d tm_d]  [vo_d vref_d out_d gnd_d]  ctrl_logic
abridge_out [vo_d vref_d out_d gnd_d]  [s_vo s_vref s_out s_gnd]  bridge_out

* One threshold for both levels: a band in between gives an unknown, and a
* 0-x-1 clock edge is two rising edges to the Verilog side.
.model bridge_in  adc_bridge in_low={0.5 * vddl} in_high={0.5 * vddl}
+                            rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vddl} out_undef={0.5 * vddl}
+                            t_rise=1n t_fall=1n

* ngspice folds this line to lower case, quotes included, so the compiled
* design is named by a lower-case link that the run script places beside
* the deck.
.model ctrl_logic d_cosim simulation="ivlng" delay=100p
+ sim_args=["./fagra_ctrl.vvp"]

* -----------------------------------------------------------------------------
* Gate drivers
* -----------------------------------------------------------------------------
xbuf_vo    g_vo    s_vo    vddl 0  sg13g2_buf_1
xbuf_vref  g_vref  s_vref  vddl 0  sg13g2_buf_1
xbuf_out   g_out   s_out   vddl 0  sg13g2_buf_1
xbuf_gnd   g_gnd   s_gnd   vddl 0  sg13g2_buf_1

.control
set num_threads=1
tran 50n 1.2m

* Rising TCK edge k sits at tck_half + 2 k tck_half
let tck_period = 10u
let tck_first  = 5u
let frame_1    = 22
let frame_2    = 69
let frame_3    = 114
let slack      = 0.05
let failures   = 0

* Gate edges; a failed measurement leaves -1 and so fails its check
foreach name t_vo_rise t_vo_fall t_vref_rise t_vref_fall t_out_rise_1 t_out_fall_1 t_out_rise_2 t_out_fall_2
  let $name = -1
end
meas tran t_vo_rise    when v(g_vo)=0.6   rise=1
meas tran t_vo_fall    when v(g_vo)=0.6   fall=1
meas tran t_vref_rise  when v(g_vref)=0.6 rise=1
meas tran t_vref_fall  when v(g_vref)=0.6 fall=1
meas tran t_out_rise_1 when v(g_out)=0.6  rise=1
meas tran t_out_fall_1 when v(g_out)=0.6  fall=1
meas tran t_out_rise_2 when v(g_out)=0.6  rise=2
meas tran t_out_fall_2 when v(g_out)=0.6  fall=2

* Exclusion and idle levels
let both_inputs = v(g_vo) * v(g_vref)
let both_pad    = v(g_out) * v(g_gnd)
meas tran excl_inputs max both_inputs
meas tran excl_pad    max both_pad
meas tran gnd_max     max v(g_gnd)
meas tran reset_max   max v(g_out) from=0 to=20u
meas tran end_vo      find v(g_vo)   at=1.19m
meas tran end_vref    find v(g_vref) at=1.19m
meas tran end_out     find v(g_out)  at=1.19m

* Edge numbers after each frame end
let n_vo_rise    = (t_vo_rise    - tck_first) / tck_period - frame_1
let n_out_rise_1 = (t_out_rise_1 - tck_first) / tck_period - frame_1
let n_out_fall_1 = (t_out_fall_1 - tck_first) / tck_period - frame_2
let n_vo_fall    = (t_vo_fall    - tck_first) / tck_period - frame_2
let n_vref_rise  = (t_vref_rise  - tck_first) / tck_period - frame_2
let n_out_rise_2 = (t_out_rise_2 - tck_first) / tck_period - frame_2
let n_out_fall_2 = (t_out_fall_2 - tck_first) / tck_period - frame_3
let n_vref_fall  = (t_vref_fall  - tck_first) / tck_period - frame_3
let us_out_rise  = (t_out_rise_1 - tck_first - frame_1 * tck_period) / 1u

echo "frame 1 (01): s_out closes $&n_out_rise_1 TCK and s_vo $&n_vo_rise TCK after the frame end (expected 4 and 20)"
echo "frame 1 (01): s_out rises $&us_out_rise us after the frame end"
echo "frame 2 (10): s_out opens $&n_out_fall_1, s_vo opens $&n_vo_fall, s_out closes $&n_out_rise_2, s_vref closes $&n_vref_rise TCK after (expected 1 2 4 20)"
echo "frame 3 (wrong key): s_out opens $&n_out_fall_2, s_vref opens $&n_vref_fall TCK after (expected 1 2)"

if abs(n_vo_rise - 20) > slack
  let failures = failures + 1
end
if abs(n_out_rise_1 - 4) > slack
  let failures = failures + 1
end
if abs(n_out_fall_1 - 1) > slack
  let failures = failures + 1
end
if abs(n_vo_fall - 2) > slack
  let failures = failures + 1
end
if abs(n_vref_rise - 20) > slack
  let failures = failures + 1
end
if abs(n_out_rise_2 - 4) > slack
  let failures = failures + 1
end
if abs(n_out_fall_2 - 1) > slack
  let failures = failures + 1
end
if abs(n_vref_fall - 2) > slack
  let failures = failures + 1
end

* Both gates of a pair above half VDDL at once is a violation
let excl_limit = 0.25 * vddl * vddl
let violations = 0
if excl_inputs > excl_limit
  let violations = violations + 1
end
if excl_pad > excl_limit
  let violations = violations + 1
end
echo "exclusion: max s_vo*s_vref $&excl_inputs V2, max s_out*s_gnd $&excl_pad V2, violations $&violations"
let failures = failures + violations

if gnd_max > 0.5 * vddl
  let failures = failures + 1
end
if reset_max > 0.5 * vddl
  let failures = failures + 1
end
if end_vo > 0.5 * vddl
  let failures = failures + 1
end
if end_vref > 0.5 * vddl
  let failures = failures + 1
end
if end_out > 0.5 * vddl
  let failures = failures + 1
end
echo "idle: s_gnd max $&gnd_max V, s_out max under reset $&reset_max V, final vo vref out $&end_vo $&end_vref $&end_out V"

if failures = 0
  echo "PASS ctrl_cosim"
else
  echo "FAIL ctrl_cosim: $&failures failed checks"
end
.endc

.end
