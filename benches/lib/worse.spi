* =============================================================================
* worse.spi  Worse of two figures
* =============================================================================
* In:  worse_a, worse_b, worse_high (1 when the higher value is the worse,
*      0 when the lower is)
* Out: worse_ok, worse_value
let worse_ok    = 0
let worse_value = 0

if (length(worse_a) eq 1) and (length(worse_b) eq 1) and (length(worse_high) eq 1)
  * NaN fails every comparison
  if (abs(worse_a) ge 0) and (abs(worse_b) ge 0)
    if worse_high eq 1
      let worse_value = max(worse_a, worse_b)
      let worse_ok    = 1
    end
    if worse_high eq 0
      let worse_value = min(worse_a, worse_b)
      let worse_ok    = 1
    end
    if worse_ok eq 0
      echo "worse: worse_high is neither 1 nor 0"
    end
  else
    echo "worse: a figure is not a number"
  end
else
  echo "worse: a figure or the sense is missing or not a single value"
end

* inputs used up
unlet worse_a worse_b worse_high
