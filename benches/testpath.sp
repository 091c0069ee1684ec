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
* pad is sampled 1.5 ms after each edge, where these settings move the
* figures by under 0.2 uV in the samples that run either way.
.option maxord=1 chgtol=1e-16
.param t0   = 4m

vsup   sup   0  pwl(0 0  100u {vdd})
rsup   sup   vdd  20

vvddl  vddl  0  {vddl}

* VO is selected at t0 + 0.2 ms and its pad gate closed at t0 + 0.4 ms; VREF
* replaces it break-before-make from t0 + 2.0 ms, with its pad gate closed
* at t0 + 2.2 ms.
vsvo   gvo   0  pwl(0 0  {t0+0.2m} 0  {t0+0.2m+edge} {vddl}  {t0+2.01m} {vddl}  {t0+2.01m+edge} 0)
vsvr   gvr   0  pwl(0 0  {t0+2.03m} 0  {t0+2.03m+edge} {vddl})
vsout  gout  0  pwl(0 0  {t0+0.4m} 0  {t0+0.4m+edge} {vddl}  {t0+2.0m} {vddl}  {t0+2.0m+edge} 0
+                    {t0+2.2m} 0  {t0+2.2m+edge} {vddl})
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

meas tran pad_vo   find v(pad) at=5.9m
meas tran pad_vref find v(pad) at=7.7m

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
else
  echo "reference not started with test mode off: no figure"
end
.endc
.end
