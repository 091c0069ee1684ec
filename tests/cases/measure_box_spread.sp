Fagra measure test: box_spread fragment
* =============================================================================
* measure_box_spread.sp  Box spread of known supply ramps
* =============================================================================

* -----------------------------------------------------------------------------
* Ramps
* -----------------------------------------------------------------------------
* 10 mV/V about 0.4085 V over the 1.6 V to 3.3 V line sweep
vdd    vdd    0      1.6
erise  rise_x 0      vdd    0   0.01
vrise  rise   rise_x 0.384
efall  fall_x 0      vdd    0  -0.01
vfall  fall   fall_x 0.433
eneg   neg    0      rise   0  -1

.control
set num_threads=1
dc vdd 1.6 3.3 0.05

* -----------------------------------------------------------------------------
* Spread of each ramp
* -----------------------------------------------------------------------------
* The fragment uses up its inputs, so every case sets both.
let box_wave = v(rise)
let box_span = 1.7
.include $ROOT/benches/lib/box_spread.spi
echo "measure: box_rise ok=$&box_ok spread=$&box_spread"

let box_wave = v(fall)
let box_span = 1.7
.include $ROOT/benches/lib/box_spread.spi
echo "measure: box_fall ok=$&box_ok spread=$&box_spread"

let box_wave = v(neg)
let box_span = 1.7
.include $ROOT/benches/lib/box_spread.spi
echo "measure: box_negative ok=$&box_ok spread=$&box_spread"

* -----------------------------------------------------------------------------
* Inputs that must fail
* -----------------------------------------------------------------------------
let box_wave = v(rise)
let box_span = 0
.include $ROOT/benches/lib/box_spread.spi
echo "measure: box_no_span ok=$&box_ok"

let box_wave = v(rise)
let box_span = 1.7
.include $ROOT/benches/lib/box_spread.spi
let box_wave = v(rise)
.include $ROOT/benches/lib/box_spread.spi
echo "measure: box_no_span_input ok=$&box_ok"

let box_wave = 0.4
let box_span = 1.7
.include $ROOT/benches/lib/box_spread.spi
echo "measure: box_one_point ok=$&box_ok"

let box_wave = v(rise)
let box_span = 1.7
.include $ROOT/benches/lib/box_spread.spi
let box_span = 1.7
.include $ROOT/benches/lib/box_spread.spi
echo "measure: box_no_wave ok=$&box_ok"
.endc
.end
