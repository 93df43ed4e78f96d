Edges of out at each trip point on a slow ramp while both supplies bounce

* Ramp rate in V/s through each trip point, and how far each ramp starts before and ends past it
.param rate=2000
.param span=3m
* Series resistance of the source at inp; inn is held by a stiff source
.param rsource=1m
* Bounce: a square wave of this peak-to-peak height, frequency and edge time, added to vdd and vss
.param bounce=100m
.param toggle=20meg
.param edge=0.2n
* Hold on the far side before each ramp and after it, and the move from the far side to the ramp
.param hold=0.5u
.param approach=0.3u
* Steps of the bounce's phase against the trip, spread over one bounce period
.param phases=6
* 1 writes out's waveform of each run to wave-1 (in phase) and wave-2 (antiphase)
.param waves=0

.csparam rate={rate}
.csparam span={span}
.csparam supply={vdd}
.csparam centre={vcm}
.csparam bounce={bounce}
.csparam period={1/toggle}
.csparam edge={edge}
.csparam hold={hold}
.csparam approach={approach}
.csparam phases={phases}
.csparam waves={waves}

* Quiet supply, ramped up with inp held far below, so out starts low
vquiet quiet 0 pwl(0 0 2u {vdd})
* The bounce, centred on zero, in series with both rails; the gain of evss sets the phase
vsquare square 0 pulse({-bounce/2} {bounce/2} 0 {edge} {edge} {0.5/toggle-edge} {1/toggle})
evdd vdd quiet square 0 0
evss vss 0 square 0 0
vinn inn 0 {vcm}
vinp drive 0 pwl(0 {vcm-0.1} 5u {vcm-0.1} 25u {vcm+0.1} 45u {vcm-0.1})
rsource drive inp {rsource}
xdut inp inn out vdd vss comparator
cload out 0 100f

.control
set num_threads=1
let half = supply/2
let low_limit = 0.1*supply
let high_limit = 0.9*supply
let far_low = centre - 0.1
let far_high = centre + 0.1

* Quiet trip points from a coarse ramp of 10 mV/us, without bounce. A run can land in a false
* solution of the res_xhigh_po model (out beyond a rail), and is repeated with a shorter step.
foreach limit 20n 7n 3n
  tran $limit 45u 0 $limit uic
  meas tran out_start_v find v(out) at=5u
  meas tran out_top_v find v(out) at=25u
  meas tran out_end_v find v(out) at=45u
  meas tran out_peak_v max v(out)
  meas tran out_floor_v min v(out)
  let held = out_start_v lt low_limit and out_top_v gt high_limit and out_end_v lt low_limit and out_peak_v lt 1.1*supply and out_floor_v gt -0.1*supply
  if held
    break
  end
  echo "coarse ramp at a $limit step left the rails, from $&out_floor_v V to $&out_peak_v V"
end
if held = 0
  echo "Error: out does not follow the coarse ramp: $&out_start_v V, $&out_top_v V and $&out_end_v V at its start, top and end"
end
meas tran coarse_rise_v find v(drive) when v(out)=$&half rise=1 from=5u to=25u
meas tran coarse_fall_v find v(drive) when v(out)=$&half fall=1 from=25u to=45u

* One cycle for each phase: hold far below, approach, ramp up through the rising trip, hold far
* above, approach, ramp down through the falling trip. A cycle lasts a whole number of bounce
* periods plus period/phases, so the trip meets the bounce one phase step later in each cycle.
let ramp = 2*span/rate
let leg = hold + approach + ramp
let periods = ceil(2*leg/period)
let cycle = periods*period + period/phases
let begin = 4u
let rise_start = coarse_rise_v - span
let rise_end = coarse_rise_v + span
let fall_start = coarse_fall_v + span
let fall_end = coarse_fall_v - span
let points = 1 + 8*phases
let wave = vector(points)
let tv = vector(points)
let tv[0] = 0
let wave[0] = far_low
let k = 0
let i = 1
while k < phases
  let t = begin + k*cycle
  let tv[i] = t
  let wave[i] = far_low
  let tv[i+1] = t + hold
  let wave[i+1] = far_low
  let tv[i+2] = t + hold + approach
  let wave[i+2] = rise_start
  let tv[i+3] = t + leg
  let wave[i+3] = rise_end
  let tv[i+4] = t + leg + approach
  let wave[i+4] = far_high
  let tv[i+5] = t + leg + hold
  let wave[i+5] = far_high
  let tv[i+6] = t + leg + hold + approach
  let wave[i+6] = fall_start
  let tv[i+7] = t + 2*leg
  let wave[i+7] = fall_end
  let i = i + 8
  let k = k + 1
end
let stop = begin + phases*cycle

* Values that must outlive a tran are kept in variables, because each tran leaves its vectors behind.
set stop = "$&stop"
set begin = "$&begin"
set cycle = "$&cycle"
set leg = "$&leg"
set half = "$&half"
let rail_ceiling = 1.1*supply + bounce
let rail_floor = -0.1*supply - bounce
set rail_ceiling = "$&rail_ceiling"
set rail_floor = "$&rail_floor"

* The pwl pairs, written out, since alter takes a list of numbers
set pairs = ""
let j = 0
while j < points
  let at = tv[j]
  let level = wave[j]
  set pairs = "$pairs $&at $&level"
  let j = j + 1
end
alter @vinp[pwl] = [ $pairs ]

* Edges of out in each window, from the start of an approach to the end of the hold after its
* ramp. Each window must hold exactly one crossing of vdd/2, and the first must come on the slow
* ramp; extra_edges is the largest excess.
set extra = 0
set cases = 0
foreach phase 1 -1
  alter @evdd[gain] = 1
  alter @evss[gain] = $phase

  * A run that leaves the rails, or whose out misses a trip, may have landed in the res_xhigh_po
  * model's false state, as in the coarse ramp, and is repeated with a shorter step.
  foreach limit 5n 2n 1n
    tran $limit $stop 0 $limit uic
    meas tran peak_v max v(out) from=$begin to=$stop
    meas tran floor_v min v(out) from=$begin to=$stop
    let rails = peak_v lt $rail_ceiling and floor_v gt $rail_floor

    * crossings of vdd/2 in each window, rising trip first
    let n = length(time)
    let above = v(out) gt $half
    let later = above[1,n-1]
    let earlier = above[0,n-2]
    let flips = abs(later - earlier)
    let times = time[1,n-1]
    let counts = vector(2*phases)
    let ramp_counts = vector(2*phases)
    let w = 0
    while w < 2*phases
      let k = floor(w/2)
      let from = $begin + k*$cycle + hold + (w - 2*k)*$leg
      let ramp_from = from + approach
      let ramp_to = ramp_from + 2*span/rate
      let to = from + $leg
      let inside = (times gt from) and (times le to)
      let counts[w] = floor(mean(flips*inside)*length(flips) + 0.5)
      let on_ramp = (times gt ramp_from) and (times le ramp_to)
      let ramp_counts[w] = floor(mean(flips*on_ramp)*length(flips) + 0.5)
      let w = w + 1
    end
    let missed = vecmin(ramp_counts) lt 1
    if rails and missed = 0
      break
    end
    echo "bounce run at a $limit step left the rails or missed a trip, from $&floor_v V to $&peak_v V"
  end
  if rails = 0
    echo "Error: out leaves the rails under bounce in phase $phase, from $&floor_v V to $&peak_v V"
  end

  * the bounce itself on vdd against the quiet supply, so a run that lost it cannot pass
  let vdd_bounce = v(vdd) - v(quiet)
  let vss_bounce = v(vss)
  meas tran vdd_top max vdd_bounce from=$begin to=$stop
  meas tran vdd_bottom min vdd_bounce from=$begin to=$stop
  meas tran vss_top max vss_bounce from=$begin to=$stop
  meas tran vss_bottom min vss_bounce from=$begin to=$stop
  let vdd_mvpp = 1000*(vdd_top - vdd_bottom)
  let vss_mvpp = 1000*(vss_top - vss_bottom)
  if abs(vdd_mvpp/(1000*bounce) - 1) > 0.02 or abs(vss_mvpp/(1000*bounce) - 1) > 0.02
    echo "Error: vdd bounces $&vdd_mvpp mVpp and vss $&vss_mvpp mVpp, not the bench's"
  end

  if waves
    if $phase > 0
      wrdata wave-1 v(out)
    else
      wrdata wave-2 v(out)
    end
  end

  let w = 0
  while w < 2*phases
    let step_k = floor(w/2)
    let sense = 1 - 2*(w - 2*step_k)
    let crossings = counts[w]
    let ramp_crossings = ramp_counts[w]
    echo "phase $phase sense $&sense step $&step_k: $&crossings crossings of vdd/2, $&ramp_crossings on the ramp"
    if ramp_crossings < 1
      echo "Error: out does not cross vdd/2 on the ramp in phase $phase sense $&sense step $&step_k"
    end
    let excess = crossings - 1
    if excess > $extra
      set extra = "$&excess"
    end
    let next = $cases + 1
    set cases = "$&next"
    let w = w + 1
  end
end

echo "$cases windows, each ramped at $&rate V/s from $&span V before its trip to $&span V past it"
let extra_edges = $extra
print extra_edges
.endc

.end
