Fagra measure test: record fragment
* =============================================================================
* measure_record.sp  Records that reach or miss their planned end
* =============================================================================
vone   one  0  pwl(0 0  1m 1)
rone   one  0  1k

.control
set num_threads=1
tran 10u 4m 0 10u

* -----------------------------------------------------------------------------
* Records reaching their end
* -----------------------------------------------------------------------------
let record_until = 4m
.include $ROOT/benches/lib/record.spi
echo "measure: record_full ok=$&record_ok end=$&record_end"

let record_until = 3m
.include $ROOT/benches/lib/record.spi
echo "measure: record_past_end ok=$&record_ok end=$&record_end"

* 0.5 ns past the last time, inside the allowance for rounding
let record_until = 4.0000005m
.include $ROOT/benches/lib/record.spi
echo "measure: record_rounding ok=$&record_ok"

* -----------------------------------------------------------------------------
* Records that must fail
* -----------------------------------------------------------------------------
let record_until = 4.01m
.include $ROOT/benches/lib/record.spi
echo "measure: record_short ok=$&record_ok end=$&record_end"

let record_until = 4.000002m
.include $ROOT/benches/lib/record.spi
echo "measure: record_just_short ok=$&record_ok"

let record_until = vector(2)
.include $ROOT/benches/lib/record.spi
echo "measure: record_two_ends ok=$&record_ok"

* after a valid call, so a value left over from it cannot pass
let record_until = 4m
.include $ROOT/benches/lib/record.spi
.include $ROOT/benches/lib/record.spi
echo "measure: record_no_end ok=$&record_ok"

* the constants plot has no time vector
setplot const
let record_until = 1m
.include $ROOT/benches/lib/record.spi
echo "measure: record_no_transient ok=$&record_ok"
.endc
.end
