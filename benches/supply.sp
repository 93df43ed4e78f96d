Static supply current of the comparator, in both output states and parked beside each trip point

* Slow ramp rate s in V/s; each trip is also ramped at 4s
.param rate=250
* Input step per time step on the 4s ramp, which bounds the error of a reading
.param resolution=5u
* Series resistance of the source at inp
.param rsource=1m
* 1 splits the current at the points 0.25 mV beside each trip by stage, on the schematic only,
* since it reads device currents (benches/studies, delay probe)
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

* Points, each reached by a 1 us ramp and then held
* 1 and 2: 100 and 50 mV below vcm, out low
* 3 to 5: 1, 0.5 and 0.25 mV below the rising trip, approached from below, out still low
* 6 and 7: 50 and 100 mV above vcm, out high
* 8 to 10: 1, 0.5 and 0.25 mV above the falling trip, approached from above, out still high
let hold = 10u
let average = 4u
let ends = vector(10)
let watch = vector(10)
let ends[0] = 5u + hold
let watch[0] = 5u
let k = 1
while k < 10
  let ends[k] = ends[k-1] + 1u + hold
  let watch[k] = ends[k-1]
  let k = k + 1
end
let watch[5] = ends[5] - average
let stop = ends[9]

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

* Levels beside the lag-corrected trip points
let trip_rise = 2*rise_slow_v - rise_fast_v
let trip_fall = 2*fall_slow_v - fall_fast_v
let level = vector(10)
let level[0] = centre - 100m
let level[1] = centre - 50m
let level[2] = trip_rise - 1m
let level[3] = trip_rise - 0.5m
let level[4] = trip_rise - 0.25m
let level[5] = centre + 50m
let level[6] = centre + 100m
let level[7] = trip_fall + 1m
let level[8] = trip_fall + 0.5m
let level[9] = trip_fall + 0.25m

* Ramps into each point and holds
* Times and levels go into variables because the vectors of this plot are out of reach after the next tran.
let k = 0
while k < 10
  let value = level[k]
  set level$&k = $&value
  let value = ends[k]
  set end$&k = $&value
  let value = ends[k] + 1u
  set next$&k = $&value
  let k = k + 1
end
alter @vinp[pwl] = [ 0 $level0 $end0 $level0 $next0 $level1 $end1 $level1 $next1 $level2 $end2 $level2 $next2 $level3 $end3 $level3 $next3 $level4 $end4 $level4 $next4 $level5 $end5 $level5 $next5 $level6 $end6 $level6 $next6 $level7 $end7 $level7 $next7 $level8 $end8 $level8 $next8 $level9 $end9 $level9 ]

* Gear integration, because trap rings on the supply current for tens of us after out switches
option method=gear
if probe
  save all @m.xdut.xmrp1_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmrp2_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xms1_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm6_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmpi_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmpo_1.msky130_fd_pr__pfet_01v8[id]
end
foreach limit 100n 30n 10n
  tran 10n $&stop 0 $limit uic
  meas tran out_peak_v max v(out)
  meas tran out_floor_v min v(out)
  let rails = out_peak_v lt 1.1*supply and out_floor_v gt -0.1*supply
  if rails
    break
  end
  echo "points at a $limit step left the rails, from $&out_floor_v V to $&out_peak_v V"
end
if rails = 0
  echo "Error: out leaves the rails, from $&out_floor_v V to $&out_peak_v V"
end

* State and current of each point
* The current is averaged over two halves of the window, and they must agree within 1 %.
let k = 0
while k < 10
  let point = k + 1
  let from = watch[k]
  let start = ends[k] - average
  let middle = ends[k] - average/2
  let finish = ends[k]
  meas tran out_max_v max v(out) from=$&from to=$&finish
  meas tran out_min_v min v(out) from=$&from to=$&finish
  if k < 5 and out_max_v > low_limit
    echo "Error: out is not low at point $&point, up to $&out_max_v V"
  end
  if k > 4 and out_min_v < high_limit
    echo "Error: out is not high at point $&point, down to $&out_min_v V"
  end
  meas tran early_a avg i(vdd) from=$&start to=$&middle
  meas tran late_a avg i(vdd) from=$&middle to=$&finish
  if abs(late_a - early_a) > 0.005*abs(late_a + early_a)
    echo "Error: supply current at point $&point still moves, from $&early_a A to $&late_a A"
  end
  let current_ua = 1e6*abs(early_a + late_a)/2
  print current_ua
  if k > 1 and k < 5
    let parked_rise_ua = current_ua
    print parked_rise_ua
  end
  if k > 6
    let parked_fall_ua = current_ua
    print parked_fall_ua
  end
  let k = k + 1
end

* Stages at the points 0.25 mV beside each trip: the reference's PMOS, the second stage's mirror,
* the first inverter's PMOS and the output inverter's PMOS, each from vdd; the rest is
* the preamplifier's loads and the feedback resistors
if probe
  let reference = -(@m.xdut.xmrp1_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmrp2_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xms1_1.msky130_fd_pr__pfet_01v8[id])
  let second = -(@m.xdut.xm5_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xm6_1.msky130_fd_pr__pfet_01v8[id])
  let first = -@m.xdut.xmpi_1.msky130_fd_pr__pfet_01v8[id]
  let output = -@m.xdut.xmpo_1.msky130_fd_pr__pfet_01v8[id]
  foreach k 4 9
    let from = ends[$k] - average
    let finish = ends[$k]
    meas tran total_a avg i(vdd) from=$&from to=$&finish
    meas tran reference_a avg reference from=$&from to=$&finish
    meas tran second_a avg second from=$&from to=$&finish
    meas tran first_a avg first from=$&from to=$&finish
    meas tran output_a avg output from=$&from to=$&finish
    meas tran o1_v avg v(xdut.o1) from=$&from to=$&finish
    meas tran o2_v avg v(xdut.o2) from=$&from to=$&finish
    let point = $k + 1
    let stage_reference_ua = 1e6*abs(reference_a)
    let stage_second_ua = 1e6*abs(second_a)
    let stage_first_ua = 1e6*abs(first_a)
    let stage_output_ua = 1e6*abs(output_a)
    let stage_rest_ua = 1e6*abs(total_a) - stage_reference_ua - stage_second_ua - stage_first_ua - stage_output_ua
    echo "point $&point"
    print o1_v o2_v stage_reference_ua stage_second_ua stage_first_ua stage_output_ua stage_rest_ua
  end
end
.endc

.end
