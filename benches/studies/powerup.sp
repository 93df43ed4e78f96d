Power-up of the comparator with inp held 50 mV to one side of inn

* Time for vdd to rise from 0 V to its full value
.param ramp=1u
* 1 holds inp 50 mV above inn, -1 holds it 50 mV below
.param side=1

.csparam ramp={ramp}
.csparam side={side}
.csparam supply={vdd}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vinn inn 0 {vcm}
vinp inp 0 {vcm+side*50m}
xdut inp inn out vdd vss comparator
cload out 0 100f

.control
set num_threads=1
let rising = 0.9*ramp
let stop = ramp + 50u
let average = 5u
let from = stop - average

* Ramp and hold
* A run can land in the res_xhigh_po false solution (out beyond a rail, as in the trip bench), so
* it is repeated with a shorter time step, three tries at most.
option method=gear
foreach limit 20n 7n 3n
  tran $limit $&stop 0 $limit uic
  meas tran out_peak_v max v(out)
  meas tran out_floor_v min v(out)
  let rails = out_peak_v lt 1.1*supply and out_floor_v gt -0.1*supply
  if rails
    break
  end
  echo "power-up at a $limit step left the rails, from $&out_floor_v V to $&out_peak_v V"
end
if rails = 0
  echo "Error: out leaves the rails, from $&out_floor_v V to $&out_peak_v V"
end

* Last sample outside the band of the right rail, 10 % of the present vdd
* Found from the vectors rather than by meas, so a run that never leaves the band fails no measure.
if side > 0
  let margin = v(out) - 0.9*v(vdd)
else
  let margin = 0.1*v(vdd) - v(out)
end
let out_v = v(out)
let vdd_v = v(vdd)
let count = length(time)
let index = vector(count)
let outside = margin lt 0
let last = vecmax(outside*index)
let out_end_v = out_v[count - 1]
if last > count - 2
  if side > 0 and out_end_v < 0.1*supply
    echo "Error: out settles at vss with inp 50 mV above inn, $&out_end_v V at the end"
  end
  if side < 0 and out_end_v > 0.9*supply
    echo "Error: out settles at vdd with inp 50 mV below inn, $&out_end_v V at the end"
  end
  if out_end_v > 0.1*supply and out_end_v < 0.9*supply
    echo "Error: out never settles at a rail, $&out_end_v V at the end"
  end
  let last = count - 2
end
let entry = last + 1
let settled_t = time[entry]
let settle_vdd_v = vdd_v[entry]
let settle_us = 1e6*(settled_t - rising)
if settle_us < 0
  let settle_us = 0
end

* Highest out on the way up and vdd at that instant, the pulse a counter on the same vdd could take
* for an edge when out is to settle low
let peak_index = vecmax((out_v ge out_peak_v - 1u)*index)
let out_peak_vdd_v = vdd_v[peak_index]

* Reference and supply once settled
* nr is the source of MRN2, so it carries the reference's unit current times RR, about 60 to 80 mV
meas tran nb_v avg v(xdut.nb) from=$&from to=$&stop
meas tran nr_v avg v(xdut.nr) from=$&from to=$&stop
meas tran supply_a avg i(vdd) from=$&from to=$&stop
let reference_nr_mv = 1000*nr_v
let reference_nb_v = nb_v
let settled_supply_ua = 1e6*abs(supply_a)
if reference_nr_mv < 20
  echo "Error: the reference has not started, nr at $&reference_nr_mv mV"
end
print settle_us settle_vdd_v out_end_v out_peak_vdd_v reference_nb_v reference_nr_mv settled_supply_ua
.endc

.end
