Trip points of the comparator while the period counter bounces its supplies

* Slow ramp rate s in V/s of the quiet trips; each trip is also ramped at 4s
.param rate=250
* Input step per time step on the 4s ramp, which bounds the error of a reading
.param resolution=20u
* Series resistance of the source at inp
.param rsource=1m
* Peak-to-peak bounce on each rail, the counter's clock, and the rate at which its least significant bit
* must toggle, within 1 %
.param bounce=110m
.param clock=40meg
.param toggle=20meg
* Bounce held at each level of the search, the search's resolution and how far it may go from a quiet trip
.param hold=2u
.param resolution_search=0.25m
.param band=8m
* The counter's supply, and the slowest 10-90 % edge of its bit that the bench accepts
.param counter_supply={vdd}
.param edge_limit=1n
* 1 takes the bounce from the counter itself during the search, to check the replica against it
.param live=0
* 1 writes the waveforms of every level to the file wave-N, for the design document's figure
.param waves=0

.csparam rate={rate}
.csparam resolution={resolution}
.csparam supply={vdd}
.csparam centre={vcm}
.csparam bounce={bounce}
.csparam clock_period={1/clock}
.csparam toggle={toggle}
.csparam counter_vdd={counter_supply}
.csparam edge_limit={edge_limit}
.csparam hold={hold}
.csparam step_search={resolution_search}
.csparam band={band}
.csparam live={live}
.csparam waves={waves}

* Quiet supply, ramped up with inp held far below, so out starts low
vquiet quiet 0 pwl(0 0 2u {vdd})
* Bounce in series with both rails: a replica of the counter's bit, or the bit itself, each set up below
* to start from zero when the bounce starts. The gains of evss set the phase.
vreplica replica centring pulse(0 0 1 1n 1n 1n 2n)
vcentring centring 0 pwl(0 0 1 0)
evdd vdd rail replica 0 1
evdd_live rail quiet bit middle 0
vmiddle middle 0 pwl(0 0 1 0)
evss vss ground replica 0 1
evss_live ground 0 bit middle 0
vinn inn 0 {vcm}
vinp drive 0 pwl(0 {vcm-0.1} 5u {vcm-0.1} 25u {vcm+0.1} 45u {vcm-0.1})
rsource drive inp {rsource}
xdut inp inn out vdd vss comparator
cload out 0 100f

* Period counter: the kit's flip-flops as a ripple counter on a quiet supply of their own.
* Its clock stays low except while its bit is measured.
vcounter counter 0 pwl(0 0 100n {counter_supply})
vclock clock 0 pulse(0 {counter_supply} 1 0.1n 0.1n {0.5/clock-0.1n} {1/clock})
xclock clock 0 0 counter counter clk sky130_fd_sc_hd__clkbuf_1
xbit0 clk bit_n 0 0 counter counter bit bit_n sky130_fd_sc_hd__dfxbp_1
xbit1 bit bit1_n 0 0 counter counter bit1 bit1_n sky130_fd_sc_hd__dfxbp_1

.control
set num_threads=1
let half = supply/2
let counter_half = counter_vdd/2
let clock_high = clock_period/2 - 0.1n
let counted_end = 150n + 6*clock_period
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

* Coarse ramp over +-100 mV and back, without bounce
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
meas tran rise_fast_v find v(drive) when v(out)=$&half rise=1 from=$&t1 to=$&t2
meas tran rise_slow_v find v(drive) when v(out)=$&half rise=1 from=$&t5 to=$&t6
meas tran fall_fast_v find v(drive) when v(out)=$&half fall=1 from=$&t9 to=$&t10
meas tran fall_slow_v find v(drive) when v(out)=$&half fall=1 from=$&t13 to=$&t14

* The lag grows as the square root of the rate, so 2v(s) - v(4s) removes it
let quiet_rise_mv = 1000*(2*rise_slow_v - rise_fast_v - centre)
let quiet_fall_mv = 1000*(2*fall_slow_v - fall_fast_v - centre)
print quiet_rise_mv quiet_fall_mv
set quiet_rise = "$&quiet_rise_mv"
set quiet_fall = "$&quiet_fall_mv"

* The counter's bit at this corner: its settled levels, period and 10-90 % edges, two periods in
alter @vclock[pulse] = [ 0 $&counter_vdd 150n 0.1n 0.1n $&clock_high $&clock_period ]
tran 0.1n $&counted_end 0 0.1n uic
meas tran bit_idle_v find v(bit) at=140n
meas tran bit_period trig v(bit) val=$&counter_half rise=1 from=160n targ v(bit) val=$&counter_half rise=2 from=160n
meas tran rise_at when v(bit)=$&counter_half rise=2 from=160n
meas tran fall_at when v(bit)=$&counter_half fall=1 from=$&rise_at
let bit_mhz = 1e-6/bit_period

* levels in the middle half of each plateau, away from the overshoot at the edges
let high_from = rise_at + bit_period/8
let high_to = rise_at + 3*bit_period/8
let low_from = fall_at + bit_period/8
let low_to = fall_at + 3*bit_period/8
meas tran bit_high_v avg v(bit) from=$&high_from to=$&high_to
meas tran bit_low_v avg v(bit) from=$&low_from to=$&low_to
let bit_swing_v = bit_high_v - bit_low_v
let bit_ten = bit_low_v + 0.1*bit_swing_v
let bit_ninety = bit_low_v + 0.9*bit_swing_v
let rise_from = rise_at - 2n
let fall_from = fall_at - 2n
meas tran bit_rise trig v(bit) val=$&bit_ten rise=1 from=$&rise_from targ v(bit) val=$&bit_ninety rise=1 from=$&rise_from
meas tran bit_fall trig v(bit) val=$&bit_ninety fall=1 from=$&fall_from targ v(bit) val=$&bit_ten fall=1 from=$&fall_from
let bit_rise_ns = 1e9*bit_rise
let bit_fall_ns = 1e9*bit_fall
print bit_swing_v bit_mhz bit_rise_ns bit_fall_ns
if abs(bit_mhz*1e6/toggle - 1) > 0.01
  echo "Error: the counter's bit toggles at $&bit_mhz MHz"
end
if abs(bit_swing_v/supply - 1) > 0.1
  echo "Error: the counter's bit settles $&bit_swing_v V apart, not rail to rail"
end
if bit_rise > edge_limit or bit_fall > edge_limit
  echo "Error: the counter's bit takes $&bit_rise_ns ns to rise and $&bit_fall_ns ns to fall"
end

* Its replica, scaled to the bounce and centred on zero: a trapezoid whose linear edges take 1/0.8 of the
* measured 10-90 % times. Simulating the flip-flops at every level of the search costs four times as much.
* The bounce starts as inp leaves the far side; until then the rails are quiet.
let edge_rise = bit_rise/0.8
let edge_fall = bit_fall/0.8
let top = bit_period/2 - (edge_rise + edge_fall)/2
let approach = 5u
let arrive = 6u
let stop = arrive + hold
let started = approach + edge_rise
let centring = -bounce/2
let centred = (bit_high_v + bit_low_v)/2
if live
  let gain = bounce/bit_swing_v
  alter @vmiddle[pwl] = [ 0 $&bit_idle_v $&approach $&bit_idle_v $&started $&centred ]
  alter @vclock[pulse] = [ 0 $&counter_vdd $&approach 0.1n 0.1n $&clock_high $&clock_period ]
  set live_gain = "$&gain"
  set replica_gain = 0
else
  alter @vclock[pulse] = [ 0 $&counter_vdd 1 0.1n 0.1n $&clock_high $&clock_period ]
  alter @vreplica[pulse] = [ 0 $&bounce $&approach $&edge_rise $&edge_fall $&top $&bit_period ]
  alter @vcentring[pwl] = [ 0 0 $&approach 0 $&started $&centring ]
  set live_gain = 0
  set replica_gain = 1
end

* Middles of the two plateaus of one bounce period in the middle of the hold
let periods = floor((arrive + hold/2 - approach)/bit_period)
let first = approach + (periods + 0.25)*bit_period
let second = approach + (periods + 0.75)*bit_period

* Values that must outlive a tran are kept in variables, because each tran leaves its vectors behind.
set approach = "$&approach"
set arrive = "$&arrive"
set stop = "$&stop"
set first = "$&first"
set second = "$&second"
set far_low = "$&far_low"
set far_high = "$&far_high"
set half = "$&half"
set low_limit = "$&low_limit"
set high_limit = "$&high_limit"
let rail_ceiling = 1.1*supply + bounce/2
let rail_floor = -0.1*supply - bounce/2
set rail_ceiling = "$&rail_ceiling"
set rail_floor = "$&rail_floor"

* Search of each trip under bounce, in phase (1, both rails together) and in antiphase (-1).
* Levels sit at quiet + s (x + 1/2) steps, with s = 1 for the rising trip and -1 for the falling one,
* so that a level flips out for every x above the trip's own x. The search widens from x = -1/2 and
* +1/2 by doubling until it brackets the trip, then halves the bracket to one step.
let reach = floor(band/step_search) - 0.5
set reach = "$&reach"
set shift_largest = 0
set levels = 0
foreach phase 1 -1
  alter @evdd[gain] = $replica_gain
  alter @evdd_live[gain] = $live_gain
  let vss_gain = $phase*$replica_gain
  alter @evss[gain] = $&vss_gain
  let vss_gain = $phase*$live_gain
  alter @evss_live[gain] = $&vss_gain
  set phase_largest = 0
  foreach sense 1 -1
    if $sense > 0
      set quiet = $quiet_rise
      set far = $far_low
    else
      set quiet = $quiet_fall
      set far = $far_high
    end

    * lower and upper ends of the bracket, 1e3 where not found yet
    set lower = -1e3
    set upper = 1e3
    set x = -0.5
    set outside = 0
    while 1
      let level = centre + $quiet/1000 + $sense*($x)*step_search
      set level = "$&level"
      alter @vinp[pwl] = [ 0 $far $approach $far $arrive $level $stop $level ]

      * A run that leaves the rails has landed in the res_xhigh_po model's false state, as in
      * the quiet ramps, and is repeated with a shorter time step. The false state can also hold
      * out at the wrong rail from power-up, with the pair's drains below vss, so a run whose out
      * is not in the state set from the far side is repeated the same way.
      foreach limit 20n 7n 3n
        tran $limit $stop 0 $limit uic
        meas tran peak_v max v(out) from=$approach to=$stop
        meas tran floor_v min v(out) from=$approach to=$stop
        meas tran before_v find v(out) at=$approach
        let rails = peak_v lt $rail_ceiling and floor_v gt $rail_floor
        if $sense > 0
          let set_state = before_v lt $low_limit
        else
          let set_state = before_v gt $high_limit
        end
        if rails and set_state
          break
        end
        echo "level $level V at a $limit step left the rails or the state, from $&floor_v V to $&peak_v V, $&before_v V before it"
      end
      if rails = 0
        echo "Error: out leaves the rails at the level $level V, from $&floor_v V to $&peak_v V"
      end

      * the bounce on each pin, from plateau to plateau; every value is judged
      meas tran vdd_first find v(vdd) at=$first
      meas tran vdd_second find v(vdd) at=$second
      meas tran vss_first find v(vss) at=$first
      meas tran vss_second find v(vss) at=$second
      let ripple_mvpp = 1000*abs(vdd_first - vdd_second)
      print ripple_mvpp
      let ripple_mvpp = 1000*abs(vss_first - vss_second)
      print ripple_mvpp

      * the state set from the far side, then whether out left it at this level
      if $sense > 0
        if before_v > $low_limit
          echo "Error: out is $&before_v V before the level $level V, not low"
        end
        let flipped = peak_v gt $half
      else
        if before_v < $high_limit
          echo "Error: out is $&before_v V before the level $level V, not high"
        end
        let flipped = floor_v lt $half
      end
      let next = $levels + 1
      set levels = "$&next"
      echo "level $levels: phase $phase sense $sense at $level V flipped $&flipped"
      if waves
        wrdata wave-$levels v(vdd) v(vss) v(out) v(drive)
      end

      * next level: widen the bracket, or halve it
      if flipped
        set upper = $x
      else
        set lower = $x
      end
      let width = $upper - $lower
      if width < 1.5
        break
      end
      if $lower < -999
        let x = 2*$x - 0.5
      else
        if $upper > 999
          let x = 2*$x + 0.5
          if $x < 0
            let x = 0.5
          end
        else
          let x = ($lower + $upper)/2
        end
      end
      if abs(x) > $reach
        set outside = 1
        break
      end
      set x = "$&x"
    end

    * The trip lies inside the final bracket, so its far end bounds the shift. Outside the band
    * only the direction is known.
    if $outside
      let magnitude = 1000*band
      echo "Note: phase $phase sense $sense: the trip lies beyond the search band"
    else
      let far_end = abs($lower)
      if abs($upper) > far_end
        let far_end = abs($upper)
      end
      let magnitude = 1000*step_search*far_end
    end
    let moved = $sense*step_search*($lower + $upper)/2
    let moved_mv = 1000*moved
    echo "phase $phase sense $sense: trip moved $&moved_mv mV from $quiet mV, at most $&magnitude mV"
    if magnitude > $phase_largest
      set phase_largest = "$&magnitude"
    end
  end
  if $phase > 0
    set shift_in_phase = $phase_largest
  else
    set shift_antiphase = $phase_largest
  end
  if $phase_largest > $shift_largest
    set shift_largest = $phase_largest
  end
end

let shift_in_phase_mv = $shift_in_phase
let shift_antiphase_mv = $shift_antiphase
let shift_mv = $shift_largest
print shift_in_phase_mv shift_antiphase_mv shift_mv
.endc

.end
