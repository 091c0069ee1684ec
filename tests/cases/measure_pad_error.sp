Fagra measure test: pad_error fragment
* =============================================================================
* measure_pad_error.sp  Pad error of samples on either side
* =============================================================================

* -----------------------------------------------------------------------------
* Node and pad samples
* -----------------------------------------------------------------------------
vnode  node  0  0.400
vlow   low   0  0.370
vhigh  high  0  0.430
vsame  same  0  0.400

.control
set num_threads=1
op

* -----------------------------------------------------------------------------
* Errors of either sign
* -----------------------------------------------------------------------------
* The fragment uses up its inputs, so every case sets both.
let pad_sample = v(low)
let pad_node   = v(node)
.include $ROOT/benches/lib/pad_error.spi
echo "measure: pad_low ok=$&pad_ok error_mv=$&pad_error_mv"

let pad_sample = v(high)
let pad_node   = v(node)
.include $ROOT/benches/lib/pad_error.spi
echo "measure: pad_high ok=$&pad_ok error_mv=$&pad_error_mv"

let pad_sample = v(same)
let pad_node   = v(node)
.include $ROOT/benches/lib/pad_error.spi
echo "measure: pad_equal ok=$&pad_ok error_mv=$&pad_error_mv"

* -----------------------------------------------------------------------------
* Inputs that must fail
* -----------------------------------------------------------------------------
* Each follows a valid call, so a value left over from it cannot pass.
let pad_sample = v(low)
let pad_node   = v(node)
.include $ROOT/benches/lib/pad_error.spi
let pad_node   = v(node)
.include $ROOT/benches/lib/pad_error.spi
echo "measure: pad_no_sample ok=$&pad_ok"

let pad_sample = v(low)
let pad_node   = v(node)
.include $ROOT/benches/lib/pad_error.spi
let pad_sample = v(low)
.include $ROOT/benches/lib/pad_error.spi
echo "measure: pad_no_node ok=$&pad_ok"

let pad_sample = vector(2)
let pad_node   = v(node)
.include $ROOT/benches/lib/pad_error.spi
echo "measure: pad_two_values ok=$&pad_ok"
.endc
.end
