Fagra measure test: step fragment
* =============================================================================
* measure_step.sp  Known overshoot and settling of single steps
* =============================================================================

* -----------------------------------------------------------------------------
* Records
* -----------------------------------------------------------------------------
* Steps at 1 ms into RC filters of 100 us, and into series RLC filters with
* a damping factor of 0.5 and a natural frequency of 63.2456 krad/s.
vrise      step_rise  0          pwl(0 0   1m 0   1.000001m 1)
vfall      step_fall  0          pwl(0 1   1m 1   1.000001m 0.2)
vdown      step_down  0          pwl(0 1   1m 1   1.000001m 0)
rrise      step_rise  rise       100k
crise      rise       0          1n
rfall      step_fall  fall       100k
cfall      fall       0          1n
rring_up   step_rise  ring_up_l  632.456
lring_up   ring_up_l  ring_up    10m
cring_up   ring_up    0          25n
rring_dn   step_down  ring_dn_l  632.456
lring_dn   ring_dn_l  ring_dn    10m
cring_dn   ring_dn    0          25n

.control
set num_threads=1
tran 0.2u 4m 0 0.2u

* -----------------------------------------------------------------------------
* Steps without overshoot
* -----------------------------------------------------------------------------
* The fragment uses up its inputs, so every case sets all seven.
let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_rc_rise ok=$&step_ok overshoot=$&step_overshoot time=$&step_time"

let step_wave   = v(fall)
let step_final  = 0.2
let step_rising = 0
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_rc_fall ok=$&step_ok overshoot=$&step_overshoot time=$&step_time"

* counted from a start half a millisecond ahead of the edge
let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 0.5m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_early_from ok=$&step_ok time=$&step_time"

* -----------------------------------------------------------------------------
* Damped steps either way
* -----------------------------------------------------------------------------
let step_wave   = v(ring_up)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_ring_rise ok=$&step_ok overshoot=$&step_overshoot time=$&step_time"

let step_wave   = v(ring_dn)
let step_final  = 0
let step_rising = 0
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_ring_fall ok=$&step_ok overshoot=$&step_overshoot time=$&step_time"

* -----------------------------------------------------------------------------
* Quiet time before the end of the window
* -----------------------------------------------------------------------------
* The RC rise leaves the band 0.691 ms after the edge, inside a 0.9 ms
* window less 0.2 ms but not less 0.25 ms.
let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 1.9m
let step_band   = 1m
let step_quiet  = 0.2m
.include $ROOT/benches/lib/step.spi
echo "measure: step_quiet_met ok=$&step_ok time=$&step_time"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 1.9m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_quiet_missed ok=$&step_ok"

* -----------------------------------------------------------------------------
* Steps that must not pass
* -----------------------------------------------------------------------------
let step_wave   = v(ring_up)
let step_final  = 1
let step_rising = 0
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_swapped_rise ok=$&step_ok"

let step_wave   = v(ring_dn)
let step_final  = 0
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_swapped_fall ok=$&step_ok"

* 6.7 mV short of the final value at the end of the window
let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 1.5m
let step_band   = 1m
let step_quiet  = 0
.include $ROOT/benches/lib/step.spi
echo "measure: step_not_settled ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 2
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_wrong_final ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 5m
let step_to     = 6m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_past_record ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 3m
let step_to     = 1m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_reversed_window ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 2
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_bad_sense ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 0
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_zero_band ok=$&step_ok"

let step_wave   = 1
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_one_point ok=$&step_ok"

* -----------------------------------------------------------------------------
* Missing inputs after a measured call
* -----------------------------------------------------------------------------
* Each case first measures the RC rise, so anything the fragment leaves
* behind from that call would let the missing input pass.
let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_no_wave ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
let step_wave   = v(rise)
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_no_final ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
let step_wave   = v(rise)
let step_final  = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_no_rising ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_no_from ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_no_to ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
echo "measure: step_no_band ok=$&step_ok"

let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
let step_quiet  = 0.25m
.include $ROOT/benches/lib/step.spi
let step_wave   = v(rise)
let step_final  = 1
let step_rising = 1
let step_from   = 1m
let step_to     = 3m
let step_band   = 1m
.include $ROOT/benches/lib/step.spi
echo "measure: step_no_quiet ok=$&step_ok"
.endc
.end
