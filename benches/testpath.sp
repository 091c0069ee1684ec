Fagra test-path error at the pad
* =============================================================================
* testpath.sp  Pad error for VO and VREF through the follower
* =============================================================================
.include $ROOT/cells/fagra_core.spice
.include $ROOT/cells/fagra_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* -----------------------------------------------------------------------------
* Supplies and enables
* -----------------------------------------------------------------------------
* The reference starts from a 100 us supply ramp and runs 4 ms with test
* mode off; that record gives the nodes' test-off values. An operating
* point is not used: in some mismatch samples at 2.5 V it fails to converge
* and falls back to a non-conducting transient solution.
.param edge = 5n

* Backward Euler and a charge tolerance of 0.01 fC: with gear of order 2
* ngspice stops at a select breakpoint (timestep too small at node vdd) in
* about one run in 66, before any node moves. The pad is sampled 1.5 ms
* after each follower start, where these settings move the figures by under
* 0.4 uV in the runs that finish either way.
.option maxord=1 chgtol=1e-16
.param t0   = 4m

vsup   sup   0  pwl(0 0  100u {vdd})
rsup   sup   vdd  20

vvddl  vddl  0  {vddl}

* The enables follow the controller's order. The pad gate closes on the idle
* follower at t0 + 0.2 ms and VO is selected, which starts the follower, at
* t0 + 0.4 ms. From t0 + 2.0 ms the pad gate and VO open, the pad gate lands
* again at t0 + 2.03 ms and VREF is selected at t0 + 2.2 ms.
.param start_vo    = {t0+0.4m}
.param start_vref  = {t0+2.2m}
.param sample_vo   = {start_vo+1.5m}
.param sample_vref = {start_vref+1.5m}
.csparam start_vo    = {start_vo}
.csparam start_vref  = {start_vref}
.csparam sample_vo   = {sample_vo}
.csparam sample_vref = {sample_vref}

vsvo   gvo   0  pwl(0 0  {start_vo} 0  {start_vo+edge} {vddl}  {t0+2.01m} {vddl}  {t0+2.01m+edge} 0)
vsvr   gvr   0  pwl(0 0  {start_vref} 0  {start_vref+edge} {vddl})
vsout  gout  0  pwl(0 0  {t0+0.2m} 0  {t0+0.2m+edge} {vddl}  {t0+2.0m} {vddl}  {t0+2.0m+edge} 0
+                    {t0+2.03m} 0  {t0+2.03m+edge} {vddl})
vsgnd  ggnd  0  0

xbvo   s_vo   gvo   vddl 0  sg13g2_buf_1
xbvr   s_vref gvr   vddl 0  sg13g2_buf_1
xbout  s_out  gout  vddl 0  sg13g2_buf_1
xbgnd  s_gnd  ggnd  vddl 0  sg13g2_buf_1

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
xdut   vdd vddl 0 vref pad s_vo s_vref s_out s_gnd  fagra_top
cref   vref  0  2p
cpad   pad   0  30p

.control
set num_threads=1

tran 1u 7.75m

* test-off values, 0.1 ms before VO is selected
meas tran vo_off   find v(xdut.vo) at=4.1m
meas tran vref_off find v(vref)    at=4.1m
meas tran idd_off  find i(vsup)    at=4.1m
let idd_na = -idd_off * 1e9
echo "testpath: supply current $&idd_na nA, VO $&vo_off V, VREF $&vref_off V with test mode off"

meas tran pad_vo   find v(pad) at=$&sample_vo
meas tran pad_vref find v(pad) at=$&sample_vref

* A reference that has not started gives a pad equal to a dead node, so the
* loop must conduct before an error is printed.
let conducting_idd  = -idd_off
let conducting_vo   = vo_off
let conducting_vref = vref_off
.include $ROOT/benches/lib/conducting.spi

if conducting_ok
  let pad_sample = pad_vo
  let pad_node   = vo_off
  .include $ROOT/benches/lib/pad_error.spi
  if pad_ok
    echo "error_vo_mv = $&pad_error_mv"
  end

  let pad_sample = pad_vref
  let pad_node   = vref_off
  .include $ROOT/benches/lib/pad_error.spi
  if pad_ok
    echo "error_vref_mv = $&pad_error_mv"
  end

  * ---------------------------------------------------------------------------
  * Pad step after each follower start
  * ---------------------------------------------------------------------------
  * The pad rises from ground to VO and falls from VO to VREF. Each step runs
  * from the follower's start to the pad's sample, settles into a 1 mV band
  * around the sampled value and must stay there for the last 0.25 ms.
  if (pad_vo lt 0.2) or (pad_vo - pad_vref lt 0.2)
    echo "testpath: the pad did not step between ground, VO and VREF"
  else
    let step_wave   = v(pad)
    let step_final  = pad_vo
    let step_rising = 1
    let step_from   = start_vo
    let step_to     = sample_vo
    let step_band   = 1e-3
    let step_quiet  = 0.25m
    .include $ROOT/benches/lib/step.spi
    let vo_step_ok  = step_ok
    let over_vo     = step_overshoot * 1000
    let settle_vo   = step_time * 1e6

    let step_wave   = v(pad)
    let step_final  = pad_vref
    let step_rising = 0
    let step_from   = start_vref
    let step_to     = sample_vref
    let step_band   = 1e-3
    let step_quiet  = 0.25m
    .include $ROOT/benches/lib/step.spi
    let vref_step_ok = step_ok
    let over_vref    = step_overshoot * 1000
    let settle_vref  = step_time * 1e6

    if vo_step_ok and vref_step_ok
      echo "testpath: overshoot $&over_vo mV rising to VO, $&over_vref mV falling to VREF"
      echo "testpath: within 1 mV $&settle_vo us after VO, $&settle_vref us after VREF is selected"

      * worse of the two steps
      let worse_a    = over_vo
      let worse_b    = over_vref
      let worse_high = 1
      .include $ROOT/benches/lib/worse.spi
      let overshoot_ok  = worse_ok
      let pad_overshoot = worse_value

      let worse_a    = settle_vo
      let worse_b    = settle_vref
      let worse_high = 1
      .include $ROOT/benches/lib/worse.spi
      let settling_ok = worse_ok
      let pad_settle  = worse_value

      if overshoot_ok and settling_ok
        echo "pad_overshoot_mv = $&pad_overshoot"
        echo "pad_settle_us = $&pad_settle"
      end
    else
      echo "testpath: a pad step was not measured or had not settled, no overshoot or settling figure"
    end
  end
end
.endc
.end
