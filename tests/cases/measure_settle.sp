Fagra measure test: settle fragment
* =============================================================================
* measure_settle.sp  Known settling times for settle.spi
* =============================================================================

* -----------------------------------------------------------------------------
* Records
* -----------------------------------------------------------------------------
* Steps at 1 ms into RC filters of 100 us and 10 ms; the glitch record is
* driven straight from a PWL so its band crossings are exact.
vrise  step_rise  0     pwl(0 0   1m 0   1.000001m 1)
vfall  step_fall  0     pwl(0 1   1m 1   1.000001m 0.2)
vlate  late       0     pwl(0 0   1m 0   2m 1   5m 1   5.1m 1.05   5.2m 1)
rrise  step_rise  rise  100k
crise  rise       0     1n
rfall  step_fall  fall  100k
cfall  fall       0     1n
rslow  step_rise  slow  10meg
cslow  slow       0     1n

.control
set num_threads=1
tran 1u 6m 0 1u

* -----------------------------------------------------------------------------
* Settled records
* -----------------------------------------------------------------------------
* The fragment uses up its inputs, so every case sets all four.
let settle_wave  = v(rise)
let settle_final = 1
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_rc_rise ok=$&settle_ok time=$&settle_time"

let settle_wave  = v(fall)
let settle_final = 0.2
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_rc_fall ok=$&settle_ok time=$&settle_time"

let settle_wave  = v(late)
let settle_final = 1
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_late_exit ok=$&settle_ok time=$&settle_time"

* -----------------------------------------------------------------------------
* Records that must not settle
* -----------------------------------------------------------------------------
let settle_wave  = v(slow)
let settle_final = 1
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_never ok=$&settle_ok"

let settle_wave  = v(rise)
let settle_final = 1
let settle_from  = 20m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_ends_early ok=$&settle_ok"

let settle_wave  = v(rise)
let settle_final = 1
let settle_from  = 1m
let settle_band  = 0
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_no_band ok=$&settle_ok"

let settle_wave  = v(rise)
let settle_final = 0
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_zero_final ok=$&settle_ok"

let settle_wave  = 1
let settle_final = 1
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_one_point ok=$&settle_ok"

let settle_final = 1
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_no_wave ok=$&settle_ok"

* -----------------------------------------------------------------------------
* Missing inputs after a settled call
* -----------------------------------------------------------------------------
* Each case first settles the rise record, so anything the fragment leaves
* behind from that call would let the missing input pass.
let settle_wave  = v(rise)
let settle_final = 1
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
let settle_wave  = v(rise)
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_no_final ok=$&settle_ok"

let settle_wave  = v(rise)
let settle_final = 1
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
let settle_wave  = v(rise)
let settle_final = 1
let settle_from  = 1m
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_no_band_input ok=$&settle_ok"

let settle_wave  = v(rise)
let settle_final = 1
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
let settle_wave  = v(rise)
let settle_final = 1
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_no_from ok=$&settle_ok"

let settle_wave  = v(rise)
let settle_final = 1
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
let settle_final = 1
let settle_from  = 1m
let settle_band  = 0.01
.include $ROOT/benches/lib/settle.spi
echo "measure: settle_no_wave_after ok=$&settle_ok"
.endc
.end
