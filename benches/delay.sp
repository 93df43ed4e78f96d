Delay of the comparator for 10 mV of overdrive past each trip point

* Slow ramp rate s in V/s; each trip is also ramped at 4s
.param rate=250
* Input step per time step on the 4s ramp, which bounds the error of a reading
.param resolution=5u
* Series resistance of the source at inp
.param rsource=1m
* 1 prints the times at which the inner nets move after each step (benches/studies, delay probe)
.param probe=0

.csparam rate={rate}
.csparam resolution={resolution}
.csparam supply={vdd}
.csparam centre={vcm}
.csparam probe={probe}

* Supply ramps up with inp held far below, so out starts low
vdd vdd 0 pwl(0 0 2u {vdd})
vss vss 0 0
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

* Times of the steps
let below = centre - 50m
let above = centre + 50m
let hold = 10u
let s1 = 5u + hold
let s2 = s1 + 1n
let s3 = s2 + hold
let s4 = s3 + 1u
let s5 = s4 + hold
let s6 = s5 + 1n
let s7 = s6 + hold
let settled_rise = s1 - 2u
let settled_fall = s5 - 2u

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

* Step levels, 10 mV past the lag-corrected trip points
* The levels go into variables because the vectors of this plot are out of reach after the next tran.
let rise_level = 2*rise_slow_v - rise_fast_v + 10m
let fall_level = 2*fall_slow_v - fall_fast_v - 10m
let rise_mid = (below + rise_level)/2
let fall_mid = (above + fall_level)/2
set rise_level = $&rise_level
set fall_level = $&fall_level
set rise_mid = $&rise_mid
set fall_mid = $&fall_mid
let rise_gate = 0.9*(rise_level - rise_slow_v)
let fall_gate = 0.9*(fall_level - fall_slow_v)
set rise_gate = $&rise_gate
set fall_gate = $&fall_gate

* Steps with a 1 ns edge, each after a 10 us hold outside the band
* At the default reltol the delay moves by 15 % with the time step, so we tighten it here. With
* 1e-5 and 50 ns steps it lands within 0.5 % of a run at 0.25 ns steps.
alter @vinp[pwl] = [ 0 $&below $&s1 $&below $&s2 $rise_level $&s3 $rise_level $&s4 $&above $&s5 $&above $&s6 $fall_level ]
option reltol=1e-5
foreach limit 50n 20n 10n
  tran 1n $&s7 0 $limit uic

  * state before each step
  meas tran out_peak_v max v(out)
  meas tran out_floor_v min v(out)
  meas tran before_rise_v max v(out) from=$&settled_rise to=$&s1
  meas tran before_fall_v min v(out) from=$&settled_fall to=$&s5
  let rails = out_peak_v lt 1.1*supply and out_floor_v gt -0.1*supply
  let held = rails and before_rise_v lt low_limit and before_fall_v gt high_limit
  if held
    break
  end
  echo "steps at a $limit step left the rails, from $&out_floor_v V to $&out_peak_v V"
end
if before_rise_v > low_limit
  echo "Error: out is not settled low before the rising step, up to $&before_rise_v V"
end
if before_fall_v < high_limit
  echo "Error: out is not settled high before the falling step, down to $&before_fall_v V"
end
if rails = 0
  echo "Error: out leaves the rails, from $&out_floor_v V to $&out_peak_v V"
end

* Delays from the midpoint of the step at the source to out at vdd/2
meas tran rise_in_t when v(drive)=$rise_mid rise=1 from=$&s1 to=$&s3
meas tran rise_out_t when v(out)=$&half rise=1 from=$&s1 to=$&s3
meas tran fall_in_t when v(drive)=$fall_mid fall=1 from=$&s5 to=$&s7
meas tran fall_out_t when v(out)=$&half fall=1 from=$&s5 to=$&s7
let rise_ns = 1e9*(rise_out_t - rise_in_t)
let fall_ns = 1e9*(fall_out_t - fall_in_t)

* The probe: when g - gn crosses zero and reaches 90 % of the overdrive that the step leaves at the
* pair's gates, how far the step kicks gn, when dp and dn cross, and when o1 and o2 cross vdd/2,
* each from the midpoint of the step at the source
if probe
  let gates = v(xdut.g) - v(xdut.gn)
  let split = v(xdut.dp) - v(xdut.dn)
  meas tran rise_g0_t when gates=0 rise=1 from=$&s1 to=$&s3
  meas tran rise_g90_t when gates=$rise_gate rise=1 from=$&s1 to=$&s3
  meas tran rise_gn_top max v(xdut.gn) from=$&s1 to=$&s3
  meas tran rise_split_t when split=0 fall=1 from=$&s1 to=$&s3
  meas tran rise_o1_t when v(xdut.o1)=$&half rise=1 from=$&s1 to=$&s3
  meas tran rise_o2_t when v(xdut.o2)=$&half fall=1 from=$&s1 to=$&s3
  meas tran fall_g0_t when gates=0 fall=1 from=$&s5 to=$&s7
  meas tran fall_g90_t when gates=$fall_gate fall=1 from=$&s5 to=$&s7
  meas tran fall_gn_bottom min v(xdut.gn) from=$&s5 to=$&s7
  meas tran fall_split_t when split=0 rise=1 from=$&s5 to=$&s7
  meas tran fall_o1_t when v(xdut.o1)=$&half fall=1 from=$&s5 to=$&s7
  meas tran fall_o2_t when v(xdut.o2)=$&half rise=1 from=$&s5 to=$&s7
  let probe_rise_g0_ns = 1e9*(rise_g0_t - rise_in_t)
  let probe_rise_g90_ns = 1e9*(rise_g90_t - rise_in_t)
  let probe_rise_gn_kick_mv = 1e3*(rise_gn_top - centre)
  let probe_rise_split_ns = 1e9*(rise_split_t - rise_in_t)
  let probe_rise_o1_ns = 1e9*(rise_o1_t - rise_in_t)
  let probe_rise_o2_ns = 1e9*(rise_o2_t - rise_in_t)
  let probe_fall_g0_ns = 1e9*(fall_g0_t - fall_in_t)
  let probe_fall_g90_ns = 1e9*(fall_g90_t - fall_in_t)
  let probe_fall_gn_kick_mv = 1e3*(centre - fall_gn_bottom)
  let probe_fall_split_ns = 1e9*(fall_split_t - fall_in_t)
  let probe_fall_o1_ns = 1e9*(fall_o1_t - fall_in_t)
  let probe_fall_o2_ns = 1e9*(fall_o2_t - fall_in_t)
  print probe_rise_g0_ns probe_rise_g90_ns probe_rise_gn_kick_mv probe_rise_split_ns probe_rise_o1_ns probe_rise_o2_ns
  print probe_fall_g0_ns probe_fall_g90_ns probe_fall_gn_kick_mv probe_fall_split_ns probe_fall_o1_ns probe_fall_o2_ns
end
echo "rise_level_v = $rise_level"
echo "fall_level_v = $fall_level"
print rise_ns fall_ns
.endc

.end
