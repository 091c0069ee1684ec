* =============================================================================
* settle_pair.spi  Later settling time of VO and VREF
* =============================================================================
* In:  pair_vo_wave, pair_vo_final, pair_vref_wave, pair_vref_final,
*      settle_from, settle_band
* Out: pair_ok, pair_vo_time, pair_vref_time, pair_time (the later one)
let pair_ok        = 0
let pair_time      = 0
let pair_vo_time   = 0
let pair_vref_time = 0

* VO
let settle_from_pair = settle_from
let settle_band_pair = settle_band
let settle_wave  = pair_vo_wave
let settle_final = pair_vo_final
.include $ROOT/benches/lib/settle.spi
let pair_vo_ok   = settle_ok
let pair_vo_time = settle_time

* VREF
let settle_from  = settle_from_pair
let settle_band  = settle_band_pair
let settle_wave  = pair_vref_wave
let settle_final = pair_vref_final
.include $ROOT/benches/lib/settle.spi
let pair_vref_ok   = settle_ok
let pair_vref_time = settle_time

* later of the two
if pair_vo_ok and pair_vref_ok
  let pair_times = vector(2)
  let pair_times[0] = pair_vo_time
  let pair_times[1] = pair_vref_time
  let pair_time = vecmax(pair_times)
  let pair_ok   = 1
else
  echo "settle pair: VO settled $&pair_vo_ok, VREF settled $&pair_vref_ok by the end of the record"
end

* inputs used up
unlet pair_vo_wave pair_vo_final pair_vref_wave pair_vref_final settle_from_pair settle_band_pair
