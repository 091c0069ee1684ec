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
.param edge = 5n

vsup   sup   0  {vdd}
rsup   sup   vdd  20

* Gear stalls at the follower's enable edge in some mismatch samples
* (timestep too small at 2.03 ms); the trapezoidal rule runs them and gives
* the same pad figures, to 0.1 uV, where both run.
.option method=trap
vvddl  vddl  0  {vddl}

* VO is selected at 0.2 ms and its pad gate closed at 0.4 ms; VREF replaces
* it break-before-make from 2.0 ms, with its pad gate closed at 2.2 ms.
vsvo   gvo   0  pwl(0 0  0.2m 0  {0.2m+edge} {vddl}  2.01m {vddl}  {2.01m+edge} 0)
vsvr   gvr   0  pwl(0 0  2.03m 0  {2.03m+edge} {vddl})
vsout  gout  0  pwl(0 0  0.4m 0  {0.4m+edge} {vddl}  2.0m {vddl}  {2.0m+edge} 0
+                    2.2m 0  {2.2m+edge} {vddl})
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

.nodeset v(xdut.vo)=0.8 v(vref)=0.4 v(xdut.vbp)={vdd-0.5} v(xdut.loop)={vdd-0.5}

.control
set num_threads=1

* test-off operating point
op
* Kept as variables: the op plot is out of reach once the transient runs.
let idd = -i(vsup)
set idd_op  = "$&idd"
set vo_op   = "$&v(xdut.vo)"
set vref_op = "$&v(vref)"
echo "testpath: supply current $idd_op A, VO $vo_op V, VREF $vref_op V with test mode off"

if $idd_op gt 0.4e-9
  tran 1u 3.75m
  meas tran pad_vo   find v(pad) at=1.9m
  meas tran pad_vref find v(pad) at=3.7m

  let pad_sample = pad_vo
  let pad_node   = $vo_op
  .include $ROOT/benches/lib/pad_error.spi
  if pad_ok
    echo "error_vo_mv = $&pad_error_mv"
  end

  let pad_sample = pad_vref
  let pad_node   = $vref_op
  .include $ROOT/benches/lib/pad_error.spi
  if pad_ok
    echo "error_vref_mv = $&pad_error_mv"
  end
else
  echo "loop not conducting: supply current $idd_op A"
end
.endc
.end
