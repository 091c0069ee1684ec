* =============================================================================
* pad_error.spi  Test-path error magnitude in millivolts
* =============================================================================
* In:  pad_sample (pad voltage in test mode), pad_node (node with test off)
* Out: pad_ok, pad_error_mv = |pad_sample - pad_node| * 1000
let pad_ok       = 0
let pad_error_mv = 0
unlet pad_diff

if (length(pad_sample) eq 1) and (length(pad_node) eq 1)
  let pad_diff = pad_sample - pad_node
  if abs(pad_diff) ge 0
    let pad_error_mv = abs(pad_diff) * 1000
    let pad_ok = 1
  else
    echo "pad error: sample or node value is not a number"
  end
else
  echo "pad error: sample or node value missing or not a single value"
end

* inputs used up
unlet pad_sample pad_node
