* =============================================================================
* step.spi  Overshoot and band settling of one step
* =============================================================================
* In:  step_wave (transient record), step_final (settled value), step_rising
*      (1 for a rising step, 0 for a falling one), step_from and step_to
*      (window from the start of the step), step_band (half-width of the
*      band, in the record's units), step_quiet (time the record must stay
*      in the band before step_to)
* Out: step_ok, step_overshoot (past step_final in the direction of
*      travel), step_time (last exit from the band, counted from step_from)
*
* The extreme is taken over the window's samples, so a record still
* approaching at step_to reads a small negative overshoot, not zero. Both
* figures come from meas and carry its seven significant digits.
let step_ok        = 0
let step_overshoot = 0
let step_time      = 0

* A failed let keeps the old vector, so the last call's work is removed first.
unlet step_index step_inside step_first step_last step_count step_sense
unlet step_start step_end_error step_beyond step_error step_extreme step_exit

if length(step_wave) gt 1
  let step_index  = vector(length(step_wave))
  let step_inside = (time ge step_from) * (time le step_to)
  let step_first  = vecmin(step_index + (1 - step_inside) * 1e9)
  let step_last   = vecmax(step_index * step_inside)
  let step_count  = step_last - step_first + 1
  let step_sense  = (step_rising eq 1) + (step_rising eq 0)

  if (step_count gt 1) and (length(step_final) eq 1) and (step_sense eq 1) and (step_band gt 0) and (step_quiet ge 0)
    let step_start     = step_wave[step_first]
    let step_end_error = abs(step_wave[step_last] - step_final)

    * started beyond the band, on the side the step leaves
    if step_rising eq 1
      let step_beyond = step_start lt step_final - step_band
    else
      let step_beyond = step_start gt step_final + step_band
    end

    if step_beyond
      if step_end_error le step_band

        * A failed meas leaves its vector alone, so each starts from a
        * value no measurement can return.
        let step_error = abs(step_wave - step_final)
        let step_exit  = step_from - 1
        if step_rising eq 1
          let step_extreme = -1e30
          meas tran step_extreme max step_wave from=$&step_from to=$&step_to
        else
          let step_extreme = 1e30
          meas tran step_extreme min step_wave from=$&step_from to=$&step_to
        end
        meas tran step_exit when step_error=$&step_band cross=last from=$&step_from to=$&step_to

        if (abs(step_extreme) lt 1e29) and (step_exit ge step_from)
          if step_rising eq 1
            let step_overshoot = step_extreme - step_final
          else
            let step_overshoot = step_final - step_extreme
          end
          let step_time = step_exit - step_from

          if step_time le step_to - step_from - step_quiet
            let step_ok = 1
          else
            echo "step: still settling $&step_quiet s before the end of the window"
          end
        else
          echo "step: no extreme or no band exit in the window"
        end
      else
        echo "step: outside the band at the end of the window"
      end
    else
      echo "step: window does not start beyond the band on the side the step leaves"
    end
  else
    echo "step: fewer than two samples in the window, or no final value, direction, band or quiet time"
  end
else
  echo "step: no record to measure"
end

* inputs used up
unlet step_wave step_final step_rising step_from step_to step_band step_quiet
