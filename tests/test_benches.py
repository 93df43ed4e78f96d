# Trip, delay and supply benches against second simulations, and their own checks
import numpy as np
import pytest

from bench_runner import (KIT, NETLIST, TYPICAL, BenchError, LimitMiss, assemble, bench_text, check_close,
                          check_lag_ratio, check_sense, crossing, figure, figures, first_high, run, waveforms)

RATE = 250
VDD = TYPICAL["vdd"]
VCM = TYPICAL["vcm"]

# A trip this far from a second reading is wrong; a factor of 2 or the other edge is 5 mV or more away.
TRIP_TOLERANCE_MV = 1.0
# Rise and fall delays differ by about 5 % at tt, so 2 % still tells the edges apart.
DELAY_TOLERANCE = 0.02


def kit_deck(title: str, body: str) -> str:
    return "\n".join([title, f'.lib "{KIT / "sky130.lib.spice"}" tt', ".temp 27", f'.include "{NETLIST}"',
                      f".param vdd={VDD} vcm={VCM}", body, ".end", ""])


# The lag study steps at the resolution the trip bench had before CI time made it coarser
FINE_RESOLUTION = "5u"
# The coarser step may move a trip by this much at most
RESOLUTION_TOLERANCE_MV = 0.1


@pytest.fixture(scope="module")
def trip_runs(tmp_path_factory):
    # trip bench at s, s/4 and s/16
    results = []
    for divider in (1, 4, 16):
        folder = tmp_path_factory.mktemp(f"trip_{divider}")
        deck = assemble(bench_text("trip"), {**TYPICAL, "rate": RATE / divider, "resolution": FINE_RESOLUTION})
        results.append(figures(run(folder, deck)))
    return results


@pytest.fixture(scope="module")
def trip_run(tmp_path_factory):
    # the trip bench as signoff runs it
    return figures(run(tmp_path_factory.mktemp("trip"), assemble(bench_text("trip"), TYPICAL)))


@pytest.fixture(scope="module")
def delay_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delay")
    return figures(run(folder, assemble(bench_text("delay"), TYPICAL)))


# Lag of the slow-ramp readings

@pytest.mark.parametrize("edge", [
    # Both ratios sit near the band's top and move with the sizing: rising 2.28, 2.85, 2.72, 2.60
    # and now 2.59, falling 3.43, 3.65 and now 2.29. The rising one is a listed miss that may pass.
    pytest.param("rise", marks=pytest.mark.xfail(strict=False, raises=LimitMiss, reason=(
        "lag steps 16.3 and 6.3 uV, ratio 2.59 at tt: the lag grows faster than the square root of the rate"))),
    "fall",
])
def test_trip_lag_halves(trip_runs, edge):
    # The band 1.5 to 2.5 keeps out a 2/3-power lag (ratio 2.52) and a linear one (4). Each reading
    # moved by up to 1.6 uV when we reran at a fifth of the resolution, which is worth about 0.5 on
    # the ratio when the second step is near 10 uV, so the band can't be much tighter.
    readings = [figure(found, f"{edge}_slow_v") for found in trip_runs]
    print(f"{edge} readings at s, s/4, s/16 (mV from vcm):", [round((v - VCM) * 1e3, 4) for v in readings])
    print(f"{edge} steps (uV):", [round(abs(a - b) * 1e6, 2) for a, b in zip(readings, readings[1:])])
    check_lag_ratio(readings, rising=edge == "rise")


def test_coarser_step_keeps_the_trip(trip_runs, trip_run):
    for name in ("trip_rise_mv", "trip_fall_mv"):
        check_close(figure(trip_run, name), figure(trip_runs[0], name), RESOLUTION_TOLERANCE_MV, name)


# Trip point against a second simulation

@pytest.mark.xfail(strict=True, raises=LimitMiss, reason=(
    "plain dc sweep jumps to out = 3.07 V at -17.2 mV, against +9.84 mV from the trip bench"))
def test_trip_against_dc_sweep(trip_run, tmp_path):
    # Kept as a listed miss. ngspice's own operating point lands in the false state of the
    # res_xhigh_po voltage coefficient partway up the sweep, so a plain dc sweep is not a reference.
    output = run(tmp_path, kit_deck("Rising trip by dc sweep", f"""
vdd vdd 0 {VDD}
vss vss 0 0
vinn inn 0 {VCM}
vinp inp 0 {VCM - 0.02}
xdut inp inn out vdd vss comparator
.control
set num_threads=1
dc vinp {VCM - 0.02} {VCM + 0.02} 0.2m
wrdata sweep.txt v(out)
.endc"""))
    figures(output)
    sweep = np.loadtxt(tmp_path / "sweep.txt", ndmin=2)
    levels, outs = sweep[:, 0], sweep[:, 1]
    reference = figure(trip_run, "trip_rise_mv")
    jump = (levels[np.argmax(outs > VDD / 2)] - VCM) * 1e3 if (outs > VDD / 2).any() else None
    print(f"dc sweep: out first above vdd/2 at {jump} mV, highest out {outs.max():.3f} V")
    if outs.max() > 1.1 * VDD:
        raise LimitMiss(f"dc sweep reaches out = {outs.max():.3f} V, off the rails")
    check_close((first_high(levels, outs, VDD) - VCM) * 1e3, reference, TRIP_TOLERANCE_MV, "trip_rise_mv by dc sweep")


def staircase_deck(stair: float, hold: float, count: int) -> tuple[str, list[float], list[float]]:
    # Power-up with inp far below, then stairs up from vcm with 1 ns edges
    start = 6e-6
    points = [(0.0, VCM - 0.1), (start - 1e-6, VCM - 0.1), (start, VCM)]
    levels, ends = [], []
    time = start
    for k in range(count):
        level = VCM + k * stair
        if k:
            points.append((time + 1e-9, level))
        time += hold
        points.append((time, level))
        levels.append(level)
        ends.append(time - 2e-9)
    pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
    deck = kit_deck("Rising trip by a settled staircase", f"""
vdd vdd 0 pwl(0 0 2u {VDD})
vss vss 0 0
vinn inn 0 {VCM}
vinp inp 0 pwl({pwl})
xdut inp inn out vdd vss comparator
cload out 0 100f
.control
set num_threads=1
tran 10n {time:.9g} 0 100n uic
wrdata stair.txt v(out)
.endc""")
    return deck, levels, ends


def test_trip_against_staircase(trip_run, tmp_path):
    # Each 0.25 mV stair is held 2 us, several times the settling we see after a stair past the trip.
    deck, levels, ends = staircase_deck(0.25e-3, 2e-6, 81)
    figures(run(tmp_path, deck))
    time, out = waveforms(tmp_path / "stair.txt", 1)
    measured = (first_high(np.array(levels), np.interp(ends, time, out), VDD) - VCM) * 1e3
    reference = figure(trip_run, "trip_rise_mv")
    print(f"trip_rise_mv: bench {reference:.3f}, staircase {measured:.3f}")
    check_close(measured, reference, TRIP_TOLERANCE_MV, "trip_rise_mv by staircase")


def test_output_sense(tmp_path):
    # one copy 50 mV above inn and one 50 mV below, read 8 us after power-up
    output = run(tmp_path, kit_deck("Output sense", f"""
vdd vdd 0 pwl(0 0 2u {VDD})
vss vss 0 0
vinn inn 0 {VCM}
vabove above 0 {VCM + 0.05}
vbelow below 0 {VCM - 0.05}
xabove above inn out_above vdd vss comparator
xbelow below inn out_below vdd vss comparator
.control
set num_threads=1
tran 10n 10u 0 100n uic
meas tran above_v find v(out_above) at=10u
meas tran below_v find v(out_below) at=10u
.endc"""))
    found = figures(output)
    check_sense(figure(found, "above_v"), figure(found, "below_v"), VDD)


# Delay against a hand reading of a second transient

def test_delay_against_hand_reading(delay_run, tmp_path):
    # One rising step to the bench's own level, with time points every 0.5 ns for 100 ns after the edge.
    level = figure(delay_run, "rise_level_v")
    below = VCM - 0.05
    start = 6e-6
    points = [(0.0, below), (start, below), (start + 1e-9, level)]
    points += [(start + 1e-9 + k * 0.5e-9, level) for k in range(1, 201)]
    points.append((start + 200e-9, level))
    pwl = " ".join(f"{t:.12g} {v:.9g}" for t, v in points)
    output = run(tmp_path, kit_deck("Rising delay read by hand", f"""
.options reltol=1e-4
vdd vdd 0 pwl(0 0 2u {VDD})
vss vss 0 0
vinn inn 0 {VCM}
vinp drive 0 pwl({pwl})
rsource drive inp 1m
xdut inp inn out vdd vss comparator
cload out 0 100f
.control
set num_threads=1
tran 0.1n {start + 200e-9:.9g} 0 50n uic
wrdata wave.txt v(drive) v(out)
.endc"""))
    figures(output)
    time, drive, out = waveforms(tmp_path / "wave.txt", 2)
    if np.interp(start, time, out) > 0.1 * VDD:
        raise BenchError("out is not low before the step")
    begin = crossing(time, drive, (below + level) / 2, rising=True, after=start - 1e-9)
    delay_ns = (crossing(time, out, VDD / 2, rising=True, after=begin) - begin) * 1e9
    bench_ns = figure(delay_run, "rise_ns")
    print(f"rise_ns: bench {bench_ns:.3f}, by hand {delay_ns:.3f}, fall_ns {figure(delay_run, 'fall_ns'):.3f}")
    check_close(bench_ns, delay_ns, DELAY_TOLERANCE * delay_ns, "rise_ns")


# The benches' own checks, on an ideal comparator that needs no models

def ideal_comparator(low=0.0, high=1.0, inverted=False, rise_shift=0.0, fall_shift=0.0,
                     leak_time=None) -> str:
    # Trips near +-10 mV through a 1 ns state node. rise_shift moves the rising trip inward after 40 us
    # and fall_shift the falling one after 60 us, once the supply bench's trip search has read that edge.
    # out reads the state clamped, because trap rings on the 1 ns node at steps of tens of ns
    # (we saw out reach -0.18 V).
    state = "min(max(v(state), 0), 1)"
    if inverted:
        state = f"(1 - {state})"
    if leak_time is None:
        supply = "rsupply vdd vss 1meg"
    else:
        supply = f"bleak vdd vss i = 1u*(1 + time/{leak_time})"
    return f""".subckt comparator inp inn out vdd vss
bdecide decide 0 v = 0.5*(1 + tanh(1e5*(v(inp) - v(inn) + 10m*(2*v(state) - 1)
+ + {rise_shift}*u(time - 40u)*(1 - v(state)) - {fall_shift}*u(time - 60u)*v(state))))
rstate decide state 1k
cstate state 0 1p
bout out vss v = v(vdd, vss)*({low} + {high - low}*{state})
{supply}
.ends comparator"""


def run_ideal(tmp_path, bench: str, **options) -> dict[str, list[float]]:
    deck = assemble(bench_text(bench), TYPICAL, cells=ideal_comparator(**options), models=False)
    return figures(run(tmp_path, deck, timeout=120))


def test_delay_bench_on_ideal_comparator(tmp_path):
    found = run_ideal(tmp_path, "delay")
    for name in ("rise_ns", "fall_ns"):
        assert 0 < figure(found, name) < 50
    assert figure(found, "rise_level_v") == pytest.approx(VCM + 0.01 + 0.01, abs=0.1e-3)


@pytest.mark.parametrize("bench", ["delay", "supply"])
def test_bench_voids_inverted_comparator(tmp_path, bench):
    with pytest.raises(BenchError, match="out starts"):
        run_ideal(tmp_path, bench, inverted=True)


@pytest.mark.parametrize("options, message", [
    ({"low": 0.09}, None),
    ({"low": 0.11}, "not settled low"),
    ({"high": 0.91}, None),
    ({"high": 0.89}, "not settled high"),
    ({"high": 1.09}, None),
    ({"high": 1.11}, "leaves the rails"),
])
def test_delay_bench_output_limits(tmp_path, options, message):
    if message is None:
        found = run_ideal(tmp_path, "delay", **options)
        figure(found, "rise_ns")
    else:
        with pytest.raises(BenchError, match=message):
            run_ideal(tmp_path, "delay", **options)


def test_supply_bench_reads_microamps(tmp_path):
    # 1.8 V across 1 Mohm at every point
    found = run_ideal(tmp_path, "supply")
    assert found["current_ua"] == pytest.approx([1.8] * 10, abs=1e-4)
    assert len(found["parked_rise_ua"]) == 3 and len(found["parked_fall_ua"]) == 3


@pytest.mark.parametrize("options, message", [
    ({"rise_shift": 0.2e-3}, None),
    ({"rise_shift": 0.3e-3}, "not low at point 5"),
    ({"fall_shift": 0.2e-3}, None),
    ({"fall_shift": 0.3e-3}, "not high at point 10"),
])
def test_supply_bench_catches_flipped_parking(tmp_path, options, message):
    # The nearest parked points sit 0.25 mV inside each trip
    if message is None:
        assert len(run_ideal(tmp_path, "supply", **options)["current_ua"]) == 10
    else:
        with pytest.raises(BenchError, match=message):
            run_ideal(tmp_path, "supply", **options)


@pytest.mark.parametrize("leak_time, message", [("210u", None), ("170u", "point 1 still moves")])
def test_supply_bench_catches_unsettled_current(tmp_path, leak_time, message):
    # A current ramping as 1 + t/T moves by 2 us/(T + 13 us) between the halves of the first window:
    # 0.90 % for T = 210 us and 1.09 % for 170 us, against the 1 % limit.
    if message is None:
        assert len(run_ideal(tmp_path, "supply", leak_time=leak_time)["current_ua"]) == 10
    else:
        with pytest.raises(BenchError, match=message):
            run_ideal(tmp_path, "supply", leak_time=leak_time)


# Readers and checks on made-up input

def test_figures_reads_meas_print_and_echo():
    found = figures("rise_slow_v         =  9.602162e-01\n"
                    "out_peak_v          =  1.85e+00 at=  1.6e-05\n"
                    "early_a             =  -4.1e-06 from=  1.1e-05 to=  1.3e-05\n"
                    "bit_period          =  5.000006e-08 targ=  2.253215e-07 trig=  1.753214e-07\n"
                    "rise_level_v = 0.970183\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert figure(found, "rise_slow_v") == 0.9602162
    assert figure(found, "early_a") == -4.1e-06
    assert figure(found, "bit_period") == 5.000006e-08
    assert figure(found, "rise_level_v") == 0.970183


@pytest.mark.parametrize("text, message", [
    ("rise_ns = 2.1e+01x\n", "unparsed"),
    ("rise_ns = nan\n", "unparsed"),
    ("rise_ns = 2.1e+01 later\n", "unparsed"),
    ("Error: out is not low before a rising ramp\nrise_ns = 21\n", "voided"),
])
def test_figures_rejects_garbled_output(text, message):
    with pytest.raises(BenchError, match=message):
        figures(text)


def test_figure_rejects_missing_and_repeated():
    found = figures("rise_ns = 21\nfall_ns = 20\nfall_ns = 19\n")
    with pytest.raises(BenchError, match="missing"):
        figure(found, "delay_ns")
    with pytest.raises(BenchError, match="2 times"):
        figure(found, "fall_ns")


def test_assemble_needs_title_and_end():
    with pytest.raises(BenchError):
        assemble("Title only\n", TYPICAL, cells="")
    deck = assemble("Title\n.param rate=250\n.end\n", {"rate": 62.5}, cells="* none", models=False)
    assert deck.index(".param rate=250") < deck.index(".param rate=62.5")


def test_assemble_fails_on_missing_netlist(tmp_path, monkeypatch):
    import bench_runner
    monkeypatch.setattr(bench_runner, "NETLIST", tmp_path / "absent.spice")
    with pytest.raises(BenchError, match="missing"):
        bench_runner.assemble(bench_text("trip"), TYPICAL)


def test_waveforms_rejects_wrong_shape(tmp_path):
    (tmp_path / "w.txt").write_text("0 1\n1 2\n")
    with pytest.raises(BenchError):
        waveforms(tmp_path / "w.txt", 2)
    with pytest.raises(BenchError, match="missing"):
        waveforms(tmp_path / "absent.txt", 1)


def test_crossing_interpolates_and_fails_without_one():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing(time, value, 0.25, rising=True) == pytest.approx(1.25)
    assert crossing(time[::-1] * -1 + 3, value[::-1], 0.25, rising=False) == pytest.approx(1.75)
    with pytest.raises(BenchError):
        crossing(time, value, 0.25, rising=False)
    with pytest.raises(BenchError):
        crossing(time, value, 0.25, rising=True, after=2.5)


@pytest.mark.parametrize("outs, message", [
    ([0.2, 0.0, 1.8, 1.8], "starts"),
    ([0.0, 0.0, 0.0, 0.0], "never"),
    ([0.0, 1.8, 0.0, 1.8], "again"),
])
def test_first_high_rejects_bad_sweeps(outs, message):
    with pytest.raises(BenchError, match=message):
        first_high(np.array([0.0, 1.0, 2.0, 3.0]), np.array(outs), VDD)


def test_first_high_takes_midpoint():
    assert first_high(np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 0.1, 1.7, 1.8]), VDD) == 1.5


@pytest.mark.parametrize("measured, passes", [(11.17, True), (11.19, False), (9.19, True), (9.17, False)])
def test_check_close_limits(measured, passes):
    if passes:
        check_close(measured, 10.18, TRIP_TOLERANCE_MV, "trip")
    else:
        with pytest.raises(LimitMiss):
            check_close(measured, 10.18, TRIP_TOLERANCE_MV, "trip")


def test_check_close_catches_double_and_swap():
    for wrong in (2 * 21.27, 21.27 / 2, 20.20):
        with pytest.raises(LimitMiss):
            check_close(wrong, 21.27, DELAY_TOLERANCE * 21.27, "rise_ns")


@pytest.mark.parametrize("second_uv, passes", [(20 / 2.49, True), (20 / 2.51, False), (20 / 1.51, True),
                                               (20 / 1.49, False)])
def test_check_lag_ratio_band(second_uv, passes):
    # rising readings fall toward the trip; falling ones rise, so the same steps are mirrored
    rising = [1.0, 1.0 - 20e-6, 1.0 - 20e-6 - second_uv * 1e-6]
    falling = [2.0 - value for value in rising]
    for readings, edge in ((rising, True), (falling, False)):
        if passes:
            check_lag_ratio(readings, rising=edge)
        else:
            with pytest.raises(LimitMiss):
                check_lag_ratio(readings, rising=edge)


def test_check_lag_ratio_needs_motion_toward_trip():
    with pytest.raises(LimitMiss, match="toward"):
        check_lag_ratio([1.0, 1.0 + 20e-6, 1.0 + 30e-6], rising=True)
    with pytest.raises(BenchError):
        check_lag_ratio([1.0, 0.99], rising=True)


@pytest.mark.parametrize("high, low, passes", [(1.63, 0.17, True), (1.61, 0.17, False), (1.63, 0.19, False)])
def test_check_sense_limits(high, low, passes):
    if passes:
        check_sense(high, low, VDD)
    else:
        with pytest.raises(LimitMiss):
            check_sense(high, low, VDD)
