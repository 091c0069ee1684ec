Fagra measure test: worse fragment
* =============================================================================
* measure_worse.sp  Worse of two known figures in either order
* =============================================================================

* ngspice in batch mode wants a circuit and an analysis
vone   one  0  1
rone   one  0  1k

.control
set num_threads=1
op

* -----------------------------------------------------------------------------
* Higher is worse
* -----------------------------------------------------------------------------
* The fragment uses up its inputs, so every case sets all three.
let worse_a    = 3
let worse_b    = 2
let worse_high = 1
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_high_first ok=$&worse_ok value=$&worse_value"

let worse_a    = 2
let worse_b    = 3
let worse_high = 1
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_high_second ok=$&worse_ok value=$&worse_value"

let worse_a    = -4
let worse_b    = -1
let worse_high = 1
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_high_negative ok=$&worse_ok value=$&worse_value"

* -----------------------------------------------------------------------------
* Lower is worse
* -----------------------------------------------------------------------------
let worse_a    = 2
let worse_b    = 3
let worse_high = 0
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_low_first ok=$&worse_ok value=$&worse_value"

let worse_a    = 3
let worse_b    = 2
let worse_high = 0
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_low_second ok=$&worse_ok value=$&worse_value"

let worse_a    = -1
let worse_b    = -4
let worse_high = 0
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_low_negative ok=$&worse_ok value=$&worse_value"

let worse_a    = 2.5
let worse_b    = 2.5
let worse_high = 0
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_equal ok=$&worse_ok value=$&worse_value"

* -----------------------------------------------------------------------------
* Inputs that must fail
* -----------------------------------------------------------------------------
let worse_a    = 3
let worse_b    = 2
let worse_high = 2
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_bad_sense ok=$&worse_ok"

let worse_a    = vector(2)
let worse_b    = 2
let worse_high = 1
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_two_values ok=$&worse_ok"

* infinity less itself
let worse_inf  = 1e300 * 1e300
let worse_a    = 3
let worse_b    = worse_inf - worse_inf
let worse_high = 1
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_not_a_number ok=$&worse_ok"

* Each follows a valid call, so a value left over from it cannot pass.
let worse_a    = 3
let worse_b    = 2
let worse_high = 1
.include $ROOT/benches/lib/worse.spi
let worse_b    = 2
let worse_high = 1
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_no_first ok=$&worse_ok"

let worse_a    = 3
let worse_b    = 2
let worse_high = 1
.include $ROOT/benches/lib/worse.spi
let worse_a    = 3
let worse_high = 1
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_no_second ok=$&worse_ok"

let worse_a    = 3
let worse_b    = 2
let worse_high = 1
.include $ROOT/benches/lib/worse.spi
let worse_a    = 3
let worse_b    = 2
.include $ROOT/benches/lib/worse.spi
echo "measure: worse_no_sense ok=$&worse_ok"
.endc
.end
