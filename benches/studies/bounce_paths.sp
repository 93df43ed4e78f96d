Inner nodes of the comparator under supply bounce, inp held just inside the falling trip

* Bounce on each rail, its rate, 1 for in phase or -1 for antiphase, and where inp sits from vcm
.param bounce=110m
.param rate=20meg
.param phase=-1
.param beside=-3m
.param rsource=1m

.csparam supply={vdd}
.csparam period={1/rate}

* Quiet supply; the bounce starts at 5 us with 0.15 ns edges, centred on each rail
vquiet quiet 0 pwl(0 0 2u {vdd})
vbounce bounce 0 pulse({-bounce/2} {bounce/2} 5u 0.15n 0.15n {0.5/rate-0.15n} {1/rate})
vstart start 0 pwl(0 0 5u 0 5.0001u 1)
bgate gated 0 v = v(start)*v(bounce)
evdd vdd quiet gated 0 1
evss vss 0 gated 0 {phase}

* inp starts far above so out starts high, then sits beside the falling trip
vinn inn 0 {vcm}
vinp drive 0 pwl(0 {vcm+0.1} 4u {vcm+0.1} 4.5u {vcm+beside})
rsource drive inp {rsource}
xdut inp inn out vdd vss comparator
cload out 0 100f

.control
set num_threads=1
tran 1n 9u 0 5n uic

* excursions of each node from its own rail over the bounce, and out
let nb_vss = v(xdut.nb) - v(vss)
let na_vdd = v(vdd) - v(xdut.na)
let tail_vss = v(xdut.tail) - v(vss)
let t2_vss = v(xdut.t2) - v(vss)
let o1_vss = v(xdut.o1) - v(vss)
let split = v(xdut.dp) - v(xdut.dn)
meas tran nb_before find nb_vss at=4.9u
meas tran nb_top max nb_vss from=6u to=9u
meas tran nb_bottom min nb_vss from=6u to=9u
meas tran na_before find na_vdd at=4.9u
meas tran na_top max na_vdd from=6u to=9u
meas tran na_bottom min na_vdd from=6u to=9u
meas tran tail_before find tail_vss at=4.9u
meas tran tail_top max tail_vss from=6u to=9u
meas tran tail_bottom min tail_vss from=6u to=9u
meas tran t2_before find t2_vss at=4.9u
meas tran t2_bottom min t2_vss from=6u to=9u
meas tran split_before find split at=4.9u
meas tran split_top max split from=6u to=9u
meas tran split_bottom min split from=6u to=9u
meas tran o1_before find o1_vss at=4.9u
meas tran o1_bottom min o1_vss from=6u to=9u
meas tran out_floor min v(out) from=5u to=9u
let nb_swing_mv = 1000*(nb_top - nb_bottom)
let na_swing_mv = 1000*(na_top - na_bottom)
let tail_swing_mv = 1000*(tail_top - tail_bottom)
let split_swing_mv = 1000*(split_top - split_bottom)
print nb_swing_mv na_swing_mv tail_swing_mv split_swing_mv
.endc

.end
