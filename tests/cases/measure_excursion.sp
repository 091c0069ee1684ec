Fagra measure test: excursion fragment
* =============================================================================
* measure_excursion.sp  Known deviations from a 0.4 V reference
* =============================================================================

* -----------------------------------------------------------------------------
* Records
* -----------------------------------------------------------------------------
* Each record leaves 0.4 V twice: by 3 mV and then 5 mV in the opposite
* direction, one above first and the other below first.
vup    up    0  pwl(0 0.4  1m 0.4  2m 0.403  3m 0.4  4m 0.395  5m 0.4  6m 0.4)
vdown  down  0  pwl(0 0.4  1m 0.4  2m 0.397  3m 0.4  4m 0.405  5m 0.4  6m 0.4)
rup    up    0  1k
rdown  down  0  1k

.control
set num_threads=1
tran 10u 6m 0 10u

* -----------------------------------------------------------------------------
* Largest deviation of either sign
* -----------------------------------------------------------------------------
* The fragment uses up its inputs, so every case sets all four.
let exc_wave      = v(up)
let exc_reference = 0.4
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_below_larger ok=$&exc_ok excursion=$&exc_excursion"

let exc_wave      = v(down)
let exc_reference = 0.4
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_above_larger ok=$&exc_ok excursion=$&exc_excursion"

* the window holds only the 3 mV rise
let exc_wave      = v(up)
let exc_reference = 0.4
let exc_from      = 0.5m
let exc_to        = 2.5m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_window ok=$&exc_ok excursion=$&exc_excursion"

* 2 mV above and 6 mV below a reference of 0.401 V
let exc_wave      = v(up)
let exc_reference = 0.401
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_offset_reference ok=$&exc_ok excursion=$&exc_excursion"

* -----------------------------------------------------------------------------
* Inputs that must fail
* -----------------------------------------------------------------------------
let exc_wave      = v(up)
let exc_reference = 0.4
let exc_from      = 0.5m
let exc_to        = 7m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_past_record ok=$&exc_ok"

let exc_wave      = v(up)
let exc_reference = 0.4
let exc_from      = 4m
let exc_to        = 2m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_reversed_window ok=$&exc_ok"

let exc_wave      = v(up)
let exc_reference = vector(2)
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_two_references ok=$&exc_ok"

let exc_wave      = 0.4
let exc_reference = 0.4
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_one_point ok=$&exc_ok"

* Each follows a valid call, so a value left over from it cannot pass.
let exc_wave      = v(up)
let exc_reference = 0.4
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
let exc_reference = 0.4
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_no_wave ok=$&exc_ok"

let exc_wave      = v(up)
let exc_reference = 0.4
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
let exc_wave      = v(up)
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_no_reference ok=$&exc_ok"

let exc_wave      = v(up)
let exc_reference = 0.4
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
let exc_wave      = v(up)
let exc_reference = 0.4
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_no_from ok=$&exc_ok"

let exc_wave      = v(up)
let exc_reference = 0.4
let exc_from      = 0.5m
let exc_to        = 5.5m
.include $ROOT/benches/lib/excursion.spi
let exc_wave      = v(up)
let exc_reference = 0.4
let exc_from      = 0.5m
.include $ROOT/benches/lib/excursion.spi
echo "measure: exc_no_to ok=$&exc_ok"
.endc
.end
