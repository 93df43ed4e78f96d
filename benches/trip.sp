Trip points of the comparator by two-rate slow ramps

* Slow ramp rate s in V/s; each trip is also ramped at 4s
.param rate=250
* Input step per time step on the 4s ramp, which bounds the error of a reading
.param resolution=20u
* Series resistance of the source at inp
.param rsource=1m
* DC offsets of the comparator's rails from the ground that the inputs are referred to
.param vdd_offset=0
.param vss_offset=0

.csparam rate={rate}
.csparam resolution={resolution}
.csparam supply={vdd}
.csparam centre={vcm}

* Supply ramps up with inp held far below, so out starts low
vdd vdd 0 pwl(0 0 2u {vdd+vdd_offset})
vss vss 0 {vss_offset}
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

* Times of the slow ramps
let far_low = centre - 0.1
let far_high = centre + 0.1
let width = 2m
let fast = 2*width/(4*rate)
let slow = 2*width/rate
let t1 = 6u
let t2 = t1 + fast
let t3 = t2 + 1u
let t4 = t3 + 1u
let t5 = t4 + 1u
let t6 = t5 + slow
let t7 = t6 + 1u
let t8 = t7 + 1u
let t9 = t8 + 1u
let t10 = t9 + fast
let t11 = t10 + 1u
let t12 = t11 + 1u
let t13 = t12 + 1u
let t14 = t13 + slow
let step = resolution/(4*rate)

* Coarse ramp over +-100 mV and back
* A run can land in a false solution of the res_xhigh_po model, whose resistance turns negative
* at hundreds of volts (g near -7 kV, out beyond a rail). Such a run is repeated with a shorter
* time step, three tries at most, and a run that never holds the rails fails.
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
if out_start_v > low_limit
  echo "Error: out starts at $&out_start_v V with inp 100 mV below inn, not low"
end
if out_top_v < high_limit or out_end_v > low_limit
  echo "Error: out does not follow the coarse ramp, $&out_top_v V at its top and $&out_end_v V at its end"
end
if out_peak_v > 1.1*supply or out_floor_v < -0.1*supply
  echo "Error: out leaves the rails, from $&out_floor_v V to $&out_peak_v V"
end
meas tran coarse_rise_v find v(drive) when v(out)=$&half rise=1 from=5u to=25u
meas tran coarse_fall_v find v(drive) when v(out)=$&half fall=1 from=25u to=45u

* Slow ramps over +-2 mV around each trip, at 4s and then s, each from the far side
let rise_start = coarse_rise_v - width
let rise_end = coarse_rise_v + width
let fall_start = coarse_fall_v + width
let fall_end = coarse_fall_v - width
alter @vinp[pwl] = [ 0 $&far_low 5u $&far_low $&t1 $&rise_start $&t2 $&rise_end $&t3 $&far_low $&t4 $&far_low $&t5 $&rise_start $&t6 $&rise_end $&t7 $&far_high $&t8 $&far_high $&t9 $&fall_start $&t10 $&fall_end $&t11 $&far_high $&t12 $&far_high $&t13 $&fall_start $&t14 $&fall_end ]
let first = step
let second = 0.7*step
let third = 0.5*step
foreach limit $&first $&second $&third
  tran $limit $&t14 0 $limit uic

  * the state before and after each ramp
  meas tran out_start_v find v(out) at=5u
  meas tran out_peak_v max v(out)
  meas tran out_floor_v min v(out)
  meas tran before_rise_fast_v find v(out) at=$&t1
  meas tran before_rise_slow_v find v(out) at=$&t5
  meas tran before_fall_fast_v find v(out) at=$&t9
  meas tran before_fall_slow_v find v(out) at=$&t13
  let low_before = out_start_v lt low_limit and before_rise_fast_v lt low_limit and before_rise_slow_v lt low_limit
  let high_before = before_fall_fast_v gt high_limit and before_fall_slow_v gt high_limit
  let rails = out_peak_v lt 1.1*supply and out_floor_v gt -0.1*supply
  let held = low_before and high_before and rails
  if held
    break
  end
  echo "slow ramps at a $limit s step left the rails, from $&out_floor_v V to $&out_peak_v V"
end
if low_before = 0
  echo "Error: out is not low before a rising ramp"
end
if high_before = 0
  echo "Error: out is not high before a falling ramp"
end
if rails = 0
  echo "Error: out leaves the rails, from $&out_floor_v V to $&out_peak_v V"
end

* Readings at vdd/2 of out
meas tran rise_fast_v find v(drive) when v(out)=$&half rise=1 from=$&t1 to=$&t2
meas tran rise_slow_v find v(drive) when v(out)=$&half rise=1 from=$&t5 to=$&t6
meas tran fall_fast_v find v(drive) when v(out)=$&half fall=1 from=$&t9 to=$&t10
meas tran fall_slow_v find v(drive) when v(out)=$&half fall=1 from=$&t13 to=$&t14

* The lag grows as the square root of the rate, so 2v(s) - v(4s) removes it
let trip_rise_mv = 1000*(2*rise_slow_v - rise_fast_v - centre)
let trip_fall_mv = 1000*(2*fall_slow_v - fall_fast_v - centre)
let offset_mv = (trip_rise_mv + trip_fall_mv)/2
let hysteresis_mv = trip_rise_mv - trip_fall_mv
print trip_rise_mv trip_fall_mv offset_mv hysteresis_mv
.endc

.end
