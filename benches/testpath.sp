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

* Backward Euler and a charge tolerance of 0.01 fC: with gear of order 2,
* the trapezoidal rule or the default 10 fC, ngspice stalls at a select edge
* (timestep too small at node vdd) in some mismatch samples and at fast. The
* pad is sampled 1.5 ms after each follower start, where these settings move
* the figures by under 0.2 uV in the samples that run either way.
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

* A reference that has not started gives a pad equal to a dead node; the
* loop must conduct and hold VO 0.3 V above VREF before an error is printed.
if (idd_na gt 0.4) and (vo_off - vref_off ge 0.3)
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
  * The pad rises from ground to VO and falls from VO to VREF. Overshoot is
  * taken past the final value in the direction of travel, and settling is
  * the last exit from a 1 mV band around the sampled value, both from the
  * follower's start. A sentinel left by a failed meas gives no figure.
  let vo_peak    = -1
  let vref_floor = 1e3
  let vo_exit    = -1
  let vref_exit  = -1
  meas tran vo_peak    max v(pad) from=$&start_vo   to=$&sample_vo
  meas tran vref_floor min v(pad) from=$&start_vref to=$&sample_vref
  let band_vo   = abs(v(pad) - pad_vo)
  let band_vref = abs(v(pad) - pad_vref)
  meas tran vo_exit    when band_vo=1e-3   cross=last from=$&start_vo   to=$&sample_vo
  meas tran vref_exit  when band_vref=1e-3 cross=last from=$&start_vref to=$&sample_vref

  let step_ok = 1
  if (vo_peak lt 0) or (vref_floor gt 1e2) or (vo_exit lt 0) or (vref_exit lt 0)
    let step_ok = 0
    echo "testpath: a pad step measurement failed, no overshoot or settling figure"
  end
  if (pad_vo lt 0.2) or (pad_vo - pad_vref lt 0.2)
    let step_ok = 0
    echo "testpath: the pad did not step between ground, VO and VREF"
  end
  if step_ok
    let over_vo     = (vo_peak - pad_vo) * 1000
    let over_vref   = (pad_vref - vref_floor) * 1000
    let settle_vo   = (vo_exit - start_vo) * 1e6
    let settle_vref = (vref_exit - start_vref) * 1e6
    echo "testpath: overshoot $&over_vo mV rising to VO, $&over_vref mV falling to VREF"
    echo "testpath: within 1 mV $&settle_vo us after VO, $&settle_vref us after VREF is selected"

    * A pad still moving when it is sampled has not settled at all.
    if (settle_vo gt 1250) or (settle_vref gt 1250)
      echo "testpath: the pad was still settling 0.25 ms before its sample, no figure"
    else
      let pad_overshoot = max(over_vo, over_vref)
      let pad_settle    = max(settle_vo, settle_vref)
      echo "pad_overshoot_mv = $&pad_overshoot"
      echo "pad_settle_us = $&pad_settle"
    end
  end
else
  echo "reference not started with test mode off: no figure"
end
.endc
.end
