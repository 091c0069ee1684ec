* =============================================================================
* conducting.spi  Conduction guard of the self-biased core
* =============================================================================
* Set conducting_idd (main supply current), conducting_vo and conducting_vref
* before the include, as op values or as vectors over a sweep. Each step below
* must pass on its own, at every point, for conducting_ok to become 1.
*
* The core has a zero-current state, and with the kick armed it draws 16.7 nA
* there, more than the conducting core at slow, so the current alone cannot
* tell the two apart. VO sits within 0.1 V of VREF in every dead state found
* and 0.34 V or more above it when conducting, so VO - VREF decides. The
* current floor of 1 nA is a third of the lowest conducting current (2.9 nA
* at slow, 0 C, 1.6 V) and five times the kick pull-up's leakage at fast,
* 70 C, so it still catches a dead core whose kick is not armed.
let conducting_ok       = 0
let conducting_idd_low  = 0
let conducting_gap_low  = 0

* A failed let keeps the old vector, so the last call's work is removed first.
unlet conducting_floor conducting_gap conducting_points conducting_clear
unlet conducting_pass conducting_fails

let conducting_floor = 1e-9
let conducting_gap   = 0.3

if length(conducting_idd) gt 0
  let conducting_points = length(conducting_idd)
  if (length(conducting_vo) eq conducting_points) and (length(conducting_vref) eq conducting_points)
    let conducting_clear   = conducting_vo - conducting_vref
    let conducting_idd_low = vecmin(conducting_idd)
    let conducting_gap_low = vecmin(conducting_clear)

    * NaN fails both comparisons
    let conducting_pass  = (conducting_idd gt conducting_floor) and (conducting_clear ge conducting_gap)
    let conducting_fails = conducting_points * (1 - mean(conducting_pass))
    if length(conducting_pass) eq conducting_points
      if vecmin(conducting_pass) gt 0
        let conducting_ok = 1
      else
        echo "loop not conducting at $&conducting_fails of $&conducting_points points: lowest supply current $&conducting_idd_low A (floor 1 nA), lowest VO - VREF $&conducting_gap_low V (at least 0.3 V)"
      end
    else
      echo "conducting: garbled supply current, VO or VREF"
    end
  else
    echo "conducting: VO or VREF missing, or not one value for each supply current"
  end
else
  echo "conducting: no supply current to check"
end

* inputs used up
unlet conducting_idd conducting_vo conducting_vref
