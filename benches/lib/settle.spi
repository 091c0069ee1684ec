* =============================================================================
* settle.spi  Settling time of a transient record into a band
* =============================================================================
* Set settle_wave, settle_final (from a conducting op), settle_from and
* settle_band before the include. Each step below must pass on its own for
* settle_ok to become 1, so a missing or garbled input can never pass.
let settle_ok   = 0
let settle_time = 0

* A failed let keeps the old vector, so the last call's work is removed first.
unlet settle_limit settle_error settle_last settle_out settle_index settle_k
unlet settle_e0 settle_e1 settle_t0 settle_t1 settle_at settle_miss

if length(settle_wave) gt 1
  let settle_limit = settle_band * abs(settle_final)
  let settle_error = abs(settle_wave - settle_final)
  let settle_last  = length(settle_wave) - 1

  * samples outside the band, NaN counted outside
  let settle_out   = 1 - (settle_error le settle_limit)
  let settle_index = vector(length(settle_wave))
  let settle_k     = vecmax(settle_out * settle_index)

  if settle_limit gt 0
    if time[settle_last] gt settle_from
      if settle_error[settle_last] le settle_limit

        * band exit, interpolated between the samples around it
        if settle_out[settle_k] gt 0
          let settle_e0 = settle_error[settle_k]
          let settle_e1 = settle_error[settle_k + 1]
          let settle_t0 = time[settle_k]
          let settle_t1 = time[settle_k + 1]
          let settle_at = settle_t0 + (settle_t1 - settle_t0) * (settle_e0 - settle_limit) / (settle_e0 - settle_e1)
        else
          let settle_at = time[0]
        end

        let settle_time = settle_at - settle_from
        if settle_time lt 0
          let settle_time = 0
        end
        if settle_time ge 0
          let settle_ok = 1
        else
          echo "settle: garbled record, no time for the band exit"
        end
      else
        let settle_miss = settle_error[settle_last] / abs(settle_final) * 100
        echo "settle: record ends $&settle_miss % away from the final value"
      end
    else
      echo "settle: record ends before the reference edge"
    end
  else
    echo "settle: no band to settle into, final value zero or missing"
  end
else
  echo "settle: no record to measure"
end

* inputs used up
unlet settle_wave settle_final settle_from settle_band
