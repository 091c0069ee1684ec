* =============================================================================
* op_match.spi  End of a record against its operating point
* =============================================================================
* Set match_vo_wave and match_vref_wave (one transient record), match_vo_op
* and match_vref_op (the operating point's values) and match_band (a
* fraction) before the include. Each step below must pass on its own for
* match_ok to become 1.
let match_ok       = 0
let match_vo_pct   = 0
let match_vref_pct = 0

* A failed let keeps the old vector, so the last call's work is removed first.
unlet match_last match_vo_end match_vref_end match_vo_error match_vref_error

if (length(match_vo_wave) gt 1) and (length(match_vref_wave) eq length(match_vo_wave))
  if (length(match_vo_op) eq 1) and (length(match_vref_op) eq 1) and (length(match_band) eq 1)
    let match_last       = length(match_vo_wave) - 1
    let match_vo_end     = match_vo_wave[match_last]
    let match_vref_end   = match_vref_wave[match_last]
    let match_vo_error   = abs(match_vo_end - match_vo_op)
    let match_vref_error = abs(match_vref_end - match_vref_op)

    * NaN fails every comparison
    if (match_band gt 0) and (abs(match_vo_op) gt 0) and (abs(match_vref_op) gt 0)
      let match_vo_pct   = match_vo_error / abs(match_vo_op) * 100
      let match_vref_pct = match_vref_error / abs(match_vref_op) * 100
      if (match_vo_error le match_band * abs(match_vo_op)) and (match_vref_error le match_band * abs(match_vref_op))
        let match_ok = 1
      else
        echo "operating point not the record's state: at the record's end VO $&match_vo_end V, VREF $&match_vref_end V against $&match_vo_op V and $&match_vref_op V, off by $&match_vo_pct % and $&match_vref_pct %"
      end
    else
      echo "op_match: no band, or an operating-point value zero or not a number"
    end
  else
    echo "op_match: operating-point values or band missing or not single values"
  end
else
  echo "op_match: no VO and VREF record of one length"
end

* inputs used up
unlet match_vo_wave match_vref_wave match_vo_op match_vref_op match_band
