* =============================================================================
* inversion.spi  Inversion coefficient from a gate sweep of a copy
* =============================================================================
* In:  inv_gate (swept gate voltage, rising), inv_drain (drain current over
*      it), inv_current (the operating current of the same device)
* Out: inv_coefficient, inv_ok = 1 when valid
*
* With gm n UT / ID = 1 / (0.5 + sqrt(0.25 + IC)), gm/ID falls to half its
* weak-inversion peak where IC = 2, so the specific current is half the
* drain current there and IC = 2 inv_current / that current.
let inv_ok = 0
let inv_coefficient = 0
let inv_points = length(inv_gate)
if (inv_points gt 3) and (length(inv_drain) eq inv_points) and (inv_current gt 0)
  if vecmin(inv_drain) gt 0
    let inv_step_v = inv_gate[1,inv_points - 1] - inv_gate[0,inv_points - 2]
    let inv_log    = ln(inv_drain)
    let inv_gmid   = (inv_log[1,inv_points - 1] - inv_log[0,inv_points - 2]) / inv_step_v
    let inv_index  = vector(inv_points - 1)
    let inv_peak   = vecmax(inv_gmid)
    let inv_at_peak = vecmin(inv_index + (inv_gmid lt inv_peak) * 1e9)
    let inv_half   = vecmin(inv_index + ((inv_gmid gt inv_peak / 2) + (inv_index lt inv_at_peak)) * 1e9)
    if (vecmin(inv_step_v) gt 0) and (inv_peak gt 0) and (inv_half gt inv_at_peak) and (inv_half lt inv_points - 1)
      let inv_log_mid  = (inv_log[inv_half - 1] + 2 * inv_log[inv_half] + inv_log[inv_half + 1]) / 4
      let inv_log_step = (inv_log[inv_half + 1] - inv_log[inv_half - 1]) / 2
      let inv_fraction = (inv_gmid[inv_half - 1] - inv_peak / 2) / (inv_gmid[inv_half - 1] - inv_gmid[inv_half])
      let inv_at_half  = exp(inv_log_mid + (inv_fraction - 0.5) * inv_log_step)
      let inv_coefficient = 2 * inv_current / inv_at_half
      let inv_ok = 1
    else
      echo "inversion: gate not rising, or gm/ID never falls to half its peak"
    end
  else
    echo "inversion: non-positive drain current in the sweep"
  end
else
  echo "inversion: missing or short sweep, or no operating current"
end

* inputs used up
unlet inv_gate inv_drain inv_current
