* =============================================================================
* box_spread.spi  Box-method spread of a swept figure
* =============================================================================
* In:  box_wave (swept figure), box_span (sweep width, in sweep units)
* Out: box_spread = (max - min) / (mean * span), box_ok = 1 when valid
let box_ok = 0
let box_spread = 0
unlet box_mean
if length(box_wave) > 1
  let box_mean = mean(box_wave)
  if (box_mean ne 0) and (box_span > 0)
    let box_spread = (vecmax(box_wave) - vecmin(box_wave)) / (abs(box_mean) * box_span)
    let box_ok = 1
  else
    echo "box spread: zero mean or empty span"
  end
else
  echo "box spread: fewer than two points"
end

* inputs used up
unlet box_wave box_span
