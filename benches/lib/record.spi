* =============================================================================
* record.spi  Transient record reaching its planned end
* =============================================================================
* In:  record_until (time the record must reach)
* Out: record_ok, record_end (last time in the record)
*
* A meas window past the end of the record is cut short without an error,
* so a bench refuses its figures when this fails. The last step may land
* short of the stop time by rounding, which the 1 ns allowance absorbs.
let record_ok  = 0
let record_end = 0

if (length(time) gt 1) and (length(record_until) eq 1)
  let record_end = time[length(time) - 1]
  if record_end ge record_until - 1n
    let record_ok = 1
  else
    echo "record: ends at $&record_end s, before $&record_until s"
  end
else
  echo "record: no transient record, or no single end time"
end

* inputs used up
unlet record_until
