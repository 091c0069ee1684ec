Fagra measure test: settle_pair fragment
* =============================================================================
* measure_settle_pair.sp  Later of two known settling times
* =============================================================================

* -----------------------------------------------------------------------------
* Records
* -----------------------------------------------------------------------------
* One 1 ms edge into RC filters of 200 us and 50 us at the VO and VREF
* levels, and a 10 ms filter that does not settle within the record.
vstep  step        0           pwl(0 0   1m 0   1.000001m 1)
evo    vo_in       0           step  0  0.8
evref  vr_in       0           step  0  0.4
rvos   vo_in       vo_slow     200k
cvos   vo_slow     0           1n
rvof   vo_in       vo_fast     50k
cvof   vo_fast     0           1n
rvrs   vr_in       vref_slow   200k
cvrs   vref_slow   0           1n
rvrf   vr_in       vref_fast   50k
cvrf   vref_fast   0           1n
rvrn   vr_in       vref_never  10meg
cvrn   vref_never  0           1n

.control
set num_threads=1
tran 1u 4m 0 1u

* -----------------------------------------------------------------------------
* Either output the slower
* -----------------------------------------------------------------------------
* The fragment uses up its inputs, so every case sets all six.
let settle_from     = 1m
let settle_band     = 0.01
let pair_vo_wave    = v(vo_slow)
let pair_vo_final   = 0.8
let pair_vref_wave  = v(vref_fast)
let pair_vref_final = 0.4
.include $ROOT/benches/lib/settle_pair.spi
echo "measure: pair_vo_slower ok=$&pair_ok time=$&pair_time vo=$&pair_vo_time vref=$&pair_vref_time"

let settle_from     = 1m
let settle_band     = 0.01
let pair_vo_wave    = v(vo_fast)
let pair_vo_final   = 0.8
let pair_vref_wave  = v(vref_slow)
let pair_vref_final = 0.4
.include $ROOT/benches/lib/settle_pair.spi
echo "measure: pair_vref_slower ok=$&pair_ok time=$&pair_time vo=$&pair_vo_time vref=$&pair_vref_time"

* -----------------------------------------------------------------------------
* Pairs that must not settle
* -----------------------------------------------------------------------------
let settle_from     = 1m
let settle_band     = 0.01
let pair_vo_wave    = v(vo_fast)
let pair_vo_final   = 0.8
let pair_vref_wave  = v(vref_never)
let pair_vref_final = 0.4
.include $ROOT/benches/lib/settle_pair.spi
echo "measure: pair_vref_never ok=$&pair_ok"

let settle_from     = 1m
let settle_band     = 0.01
let pair_vo_wave    = v(vref_never)
let pair_vo_final   = 0.4
let pair_vref_wave  = v(vref_fast)
let pair_vref_final = 0.4
.include $ROOT/benches/lib/settle_pair.spi
echo "measure: pair_vo_never ok=$&pair_ok"

* Both outputs at the VREF level, so the VO wave left in settle_wave would
* also settle VREF; a missing VREF wave must still fail the pair.
let settle_from     = 1m
let settle_band     = 0.01
let pair_vo_wave    = v(vref_fast)
let pair_vo_final   = 0.4
let pair_vref_final = 0.4
.include $ROOT/benches/lib/settle_pair.spi
echo "measure: pair_no_vref_wave ok=$&pair_ok"

* A settled call first, then each input missing in turn
let settle_from     = 1m
let settle_band     = 0.01
let pair_vo_wave    = v(vo_slow)
let pair_vo_final   = 0.8
let pair_vref_wave  = v(vref_fast)
let pair_vref_final = 0.4
.include $ROOT/benches/lib/settle_pair.spi
let settle_from     = 1m
let settle_band     = 0.01
let pair_vo_wave    = v(vo_slow)
let pair_vo_final   = 0.8
let pair_vref_wave  = v(vref_fast)
.include $ROOT/benches/lib/settle_pair.spi
echo "measure: pair_no_vref_final ok=$&pair_ok"

let settle_from     = 1m
let settle_band     = 0.01
let pair_vo_wave    = v(vo_slow)
let pair_vo_final   = 0.8
let pair_vref_wave  = v(vref_fast)
let pair_vref_final = 0.4
.include $ROOT/benches/lib/settle_pair.spi
let settle_from     = 1m
let settle_band     = 0.01
let pair_vo_final   = 0.8
let pair_vref_wave  = v(vref_fast)
let pair_vref_final = 0.4
.include $ROOT/benches/lib/settle_pair.spi
echo "measure: pair_no_vo_wave ok=$&pair_ok"

let settle_from     = 1m
let settle_band     = 0.01
let pair_vo_wave    = v(vo_slow)
let pair_vo_final   = 0.8
let pair_vref_wave  = v(vref_fast)
let pair_vref_final = 0.4
.include $ROOT/benches/lib/settle_pair.spi
let settle_band     = 0.01
let pair_vo_wave    = v(vo_slow)
let pair_vo_final   = 0.8
let pair_vref_wave  = v(vref_fast)
let pair_vref_final = 0.4
.include $ROOT/benches/lib/settle_pair.spi
echo "measure: pair_no_from ok=$&pair_ok"
.endc
.end
