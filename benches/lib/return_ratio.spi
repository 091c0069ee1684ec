* =============================================================================
* return_ratio.spi  Loop gain and phase margin from a Middlebrook probe
* =============================================================================
* In:  rr_tv in the plot named by rr_tvplot (voltage injection), rr_ti in the
*      current plot (current injection), same frequency grid
* Out: rr_ok, rr_dc_db, rr_ugf (Hz), rr_pm (deg)
let rr_ok    = 0
let rr_dc_db = 0
let rr_ugf   = 0
let rr_pm    = 0
unlet rr_tvc rr_t rr_mag rr_n rr_ph rr_f rr_ph0 rr_phr rr_above rr_k rr_found rr_i
unlet rr_m0 rr_m1 rr_x rr_l0 rr_l1 rr_pc

let rr_tvc = {$rr_tvplot}.rr_tv
let rr_t   = (rr_tvc * rr_ti - 1) / (rr_tvc + rr_ti + 2)
let rr_mag = abs(rr_t)
let rr_n   = length(rr_mag)

if rr_n gt 2
  let rr_dc_db = db(rr_mag[0])
  let rr_ph    = unwrap(phase(rr_t)) * 180 / pi
  let rr_f     = real(frequency)

  * The phase of a return ratio starts at 0 or at a multiple of 360, so it
  * is referred to its own low-frequency value before the margin is taken.
  let rr_ph0 = 360 * floor((rr_ph[0] + 180) / 360)
  let rr_phr = rr_ph - rr_ph0

  if rr_mag[0] gt 1
    * first crossing of unity gain, interpolated in log frequency
    let rr_above = rr_mag gt 1
    let rr_k = 0
    let rr_found = 0
    let rr_i = 1
    while rr_i lt rr_n
      if rr_found eq 0
        if rr_above[rr_i] eq 0
          let rr_k = rr_i
          let rr_found = 1
        end
      end
      let rr_i = rr_i + 1
    end

    if rr_found
      let rr_m0 = db(rr_mag[rr_k - 1])
      let rr_m1 = db(rr_mag[rr_k])
      let rr_x  = rr_m0 / (rr_m0 - rr_m1)
      let rr_l0 = log10(rr_f[rr_k - 1])
      let rr_l1 = log10(rr_f[rr_k])
      let rr_ugf = 10 ^ (rr_l0 + rr_x * (rr_l1 - rr_l0))
      let rr_pc  = rr_phr[rr_k - 1] + rr_x * (rr_phr[rr_k] - rr_phr[rr_k - 1])
      let rr_pm  = 180 + rr_pc
      let rr_ok  = 1
    else
      echo "return ratio: no unity-gain crossing below the last frequency"
    end
  else
    echo "return ratio: loop gain below unity at the lowest frequency"
  end
else
  echo "return ratio: fewer than three frequency points"
end

* inputs used up
unlet rr_ti
unset rr_tvplot
