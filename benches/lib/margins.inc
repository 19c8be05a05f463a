* ------------------------------------------------------------------------------
* margins.inc    worst phase and gain margin of a loop gain
* ------------------------------------------------------------------------------
* Include after the bench's own control block, which leaves the loop gain as
* the complex vector t of the current AC plot.
*
* Every crossing of the -180 deg line (mod 360) is taken, with the loop gain
* above or below unity, and gm_db is the smallest distance of the loop gain
* from 0 dB at any of them. pm_deg is the smallest angle between the loop gain
* and -1 at any unity crossing, negative where the continuous phase from the
* start of the sweep lies below -180 deg. A sweep that starts within 30 deg of
* the -180 line counts its start as a crossing, because a broken loop that
* latches has its first crossing at DC. A loop gain with no crossing of either
* kind, fewer than 3 points or a value that is not finite stops the run with
* exit status 1.

.control

* ------------------------------------------------------------------------------
* Input checks
* ------------------------------------------------------------------------------

* A missing t leaves the count at 0.
let margin_points = 0
let margin_points = length(t)
if margin_points < 3
  echo "Error: margins: the loop gain t is missing or has fewer than 3 points"
  quit 1
end

* A failed step leaves its vector at one point, which the checks below catch.
let margin_freq  = 0
let margin_db    = 0
let margin_phase = 0
let margin_freq  = real(frequency)
let margin_db    = db(t)
let margin_phase = cph(t) * 180 / pi
if length(margin_freq) < margin_points or length(margin_db) < margin_points or length(margin_phase) < margin_points
  echo "Error: margins: the loop gain t is not an AC result that db and cph can read"
  quit 1
end

* NaN fails every comparison, so a point that is not finite reads 0 here.
let margin_finite = (margin_db gt -1e30) and (margin_db lt 1e30) and (margin_phase gt -1e30) and (margin_phase lt 1e30) and (margin_freq gt 0)
if vecmin(margin_finite) < 1
  echo "Error: margins: the loop gain t holds a value that is not finite"
  quit 1
end

* distance above the -180 deg line, wrapped into (-180, 180]
let margin_shift = margin_phase + 180
let margin_above = margin_shift - 360 * floor(margin_shift / 360)
let margin_above = margin_above - 360 * (margin_above gt 180)

* ------------------------------------------------------------------------------
* Crossings
* ------------------------------------------------------------------------------

let gm_db     = 1e9
let gm_hz     = 0
let pm_deg    = 1e9
let ugf       = 0
let crossings_180  = 0
let crossings_unity = 0

if abs(margin_above[0]) < 30
  let gm_db = abs(margin_db[0])
  let gm_hz = margin_freq[0]
  let crossings_180 = 1
end

let margin_index = 0
while margin_index < margin_points - 1
  let margin_next = margin_index + 1
  let margin_lf0 = log10(margin_freq[margin_index])
  let margin_lf1 = log10(margin_freq[margin_next])

  * phase line, away from the jump of the wrap at 0 deg
  let margin_e0 = margin_above[margin_index]
  let margin_e1 = margin_above[margin_next]
  let margin_cross = ((margin_e0 le 0) and (margin_e1 gt 0)) or ((margin_e0 ge 0) and (margin_e1 lt 0))
  if margin_cross and (abs(margin_e0) lt 90) and (abs(margin_e1) lt 90)
    let margin_a  = margin_e0 / (margin_e0 - margin_e1)
    let margin_g  = margin_db[margin_index] + margin_a * (margin_db[margin_next] - margin_db[margin_index])
    let crossings_180 = crossings_180 + 1
    if abs(margin_g) < gm_db
      let gm_db = abs(margin_g)
      let gm_hz = 10 ^ (margin_lf0 + margin_a * (margin_lf1 - margin_lf0))
    end
  end

  * unity gain
  let margin_g0 = margin_db[margin_index]
  let margin_g1 = margin_db[margin_next]
  let margin_cross = ((margin_g0 le 0) and (margin_g1 gt 0)) or ((margin_g0 ge 0) and (margin_g1 lt 0))
  if margin_cross
    let margin_a = margin_g0 / (margin_g0 - margin_g1)
    let margin_p = margin_phase[margin_index] + margin_a * (margin_phase[margin_next] - margin_phase[margin_index])
    let margin_w = margin_p - 360 * floor((margin_p + 180) / 360)
    let margin_pm = 180 - abs(margin_w)
    if margin_p < -180
      let margin_pm = -margin_pm
    end
    let crossings_unity = crossings_unity + 1
    if margin_pm < pm_deg
      let pm_deg = margin_pm
      let ugf    = 10 ^ (margin_lf0 + margin_a * (margin_lf1 - margin_lf0))
    end
  end

  let margin_index = margin_next
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if crossings_unity < 1
  echo "Error: margins: the loop gain never crosses unity in the sweep"
  quit 1
end
if crossings_180 < 1
  echo "Error: margins: the phase never crosses -180 deg in the sweep"
  quit 1
end

let ugf_mhz = ugf / 1e6
let gm_mhz  = gm_hz / 1e6
echo "crossings_180 = $&crossings_180"
echo "crossings_unity = $&crossings_unity"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gm_db = $&gm_db"
echo "gm_mhz = $&gm_mhz"
.endc
