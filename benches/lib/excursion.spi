* =============================================================================
* excursion.spi  Largest deviation of a record from a reference
* =============================================================================
* In:  exc_wave (transient record), exc_reference (single value), exc_from
*      and exc_to (window, inside the record)
* Out: exc_ok, exc_excursion (largest |exc_wave - exc_reference| in the
*      window, from meas with its seven significant digits)
let exc_ok        = 0
let exc_excursion = 0

* A failed let keeps the old vector, so the last call's work is removed first.
unlet exc_inside exc_end exc_offset exc_largest

if (length(exc_wave) gt 1) and (length(exc_reference) eq 1)
  let exc_inside = (time ge exc_from) * (time le exc_to)
  let exc_end    = time[length(time) - 1]

  * A meas window past the end of the record is cut short without an error.
  if (vecmax(exc_inside) gt 0) and (exc_end ge exc_to - 1n)
    let exc_offset  = abs(exc_wave - exc_reference)

    * a failed meas leaves the negative start value
    let exc_largest = -1
    meas tran exc_largest max exc_offset from=$&exc_from to=$&exc_to
    if exc_largest ge 0
      let exc_excursion = exc_largest
      let exc_ok = 1
    else
      echo "excursion: no deviation measured in the window"
    end
  else
    echo "excursion: window empty or past the end of the record"
  end
else
  echo "excursion: no record, or no single reference value"
end

* inputs used up
unlet exc_wave exc_reference exc_from exc_to
