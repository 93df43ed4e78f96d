# The edges bench on a stand-in comparator whose decision the bounce can reach
import numpy as np
import pytest

from bench_runner import TYPICAL, BenchError, assemble, bench_text, figure, figures, run, waveforms

VDD = TYPICAL["vdd"]


def stand_in(hysteresis: float = 10e-3, common: float = 0.0, difference: float = 0.0, offset: float = 0.0,
             high: float = 1.0, swell: float = 0.0, inverted: bool = False) -> str:
    # Hysteresis around inp = inn through a 1 ns state node. common and difference move the input by
    # that much for every 100 mV that vdd + vss and vdd - vss move, so the first acts under bounce in
    # phase and the second in antiphase. offset moves the trips by twice that much under bounce in
    # phase, and swell raises out's swing by twice that share there.
    state = "min(max(v(state), 0), 1)"
    if inverted:
        state = f"(1 - {state})"
    return f""".subckt comparator inp inn out vdd vss
bdecide decide 0 v = 0.5*(1 + tanh(1e5*(v(inp) - v(inn) + {hysteresis / 2}*(2*v(state) - 1)
+ + {common}*(v(vdd) + v(vss) - {VDD})/0.1 + {difference}*(v(vdd) - v(vss) - {VDD})/0.1
+ - {offset}*abs(v(vdd) + v(vss) - {VDD})/0.05)))
rstate decide state 1k
cstate state 0 1p
bout out vss v = {high}*v(vdd, vss)*{state}*(1 + {swell}*abs(v(vdd) + v(vss) - {VDD})/0.05)
rsupply vdd vss 1meg
.ends comparator"""


def run_edges(folder, params: dict | None = None, bench: str | None = None, **options) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    deck = assemble(bench or bench_text("edges"), {**TYPICAL, **(params or {})}, cells=stand_in(**options),
                    models=False)
    return run(folder, deck, timeout=300)


def window_counts(output: str) -> dict[tuple[int, int, int], int]:
    counts = {}
    for line in output.splitlines():
        if line.startswith("phase ") and "crossings of vdd/2" in line:
            words = line.replace(":", "").replace(",", "").split()
            counts[(int(words[1]), int(words[3]), int(float(words[5])))] = int(float(words[6]))
    return counts


def clean_or_voided(output: str, passes: bool, message: str) -> None:
    # a run on the near side of a limit reads no extra edges; one past it is voided with the message
    if passes:
        assert figure(figures(output), "extra_edges") == 0
    else:
        with pytest.raises(BenchError, match=message):
            figures(output)


def test_clean_comparator_makes_one_edge_in_every_window(tmp_path):
    output = run_edges(tmp_path)
    counts = window_counts(output)
    # six phases, both senses, in phase and in antiphase
    assert len(counts) == 24
    assert set(counts.values()) == {1}
    assert figure(figures(output), "extra_edges") == 0


@pytest.mark.parametrize("common, difference", [(3e-3, 0.0), (0.0, 3e-3)])
def test_bounce_past_the_hysteresis_makes_extra_edges(tmp_path, common, difference):
    # a kick of 3 mV each way against 2 mV of hysteresis flips the stand-in back and forth
    output = run_edges(tmp_path, hysteresis=2e-3, common=common, difference=difference)
    counts = window_counts(output)
    chattering = {key for key, count in counts.items() if count > 1}
    assert chattering
    assert {key[0] for key in chattering} == {1 if common else -1}
    assert figure(figures(output), "extra_edges") == max(counts.values()) - 1


@pytest.mark.parametrize("common, difference", [(3e-3, 2.2e-3), (2.2e-3, 3e-3)])
def test_largest_excess_over_both_phases(tmp_path, common, difference):
    output = run_edges(tmp_path, hysteresis=2e-3, common=common, difference=difference)
    counts = window_counts(output)
    in_phase = max(count for key, count in counts.items() if key[0] == 1)
    antiphase = max(count for key, count in counts.items() if key[0] == -1)
    assert in_phase != antiphase
    assert figure(figures(output), "extra_edges") == max(in_phase, antiphase) - 1


def test_counts_against_the_waveforms(tmp_path):
    # the crossings of each window counted again from out's waveform
    output = run_edges(tmp_path, {"waves": 1}, hysteresis=2e-3, common=3e-3)
    counts = window_counts(output)
    time, out = waveforms(tmp_path / "wave-1", 1)
    flips = np.flatnonzero(np.diff((out > VDD / 2).astype(int)) != 0) + 1
    hold, approach, ramp = 0.5e-6, 0.3e-6, 2 * 3e-3 / 2000
    leg = hold + approach + ramp
    period = 50e-9
    cycle = np.ceil(2 * leg / period) * period + period / 6
    for step in range(6):
        start = 4e-6 + step * cycle
        for sense, (low, high) in ((1, (start + hold, start + leg + hold)),
                                   (-1, (start + leg + hold, start + 2 * leg + hold))):
            inside = np.count_nonzero((time[flips] > low) & (time[flips] <= high))
            assert counts[(1, sense, step)] == inside


@pytest.mark.parametrize("offset, passes", [(1.25e-3, True), (1.75e-3, False)])
def test_trip_off_the_ramp_voids_the_run(tmp_path, offset, passes):
    # Under bounce in phase the trips move by 2.5 mV and 3.5 mV, against the 3 mV that each ramp runs
    # beyond its quiet trip, so in the second case the rising trip comes only on the way to the far side.
    output = run_edges(tmp_path, offset=offset)
    clean_or_voided(output, passes, "does not cross vdd/2 on the ramp in phase 1")


@pytest.mark.parametrize("gain, passes", [("0.99", True), ("0.97", False)])
def test_bounce_must_reach_the_rails(tmp_path, gain, passes):
    # vdd's bounce held to 99 % and 97 % of the bench's, against 2 %
    bench = bench_text("edges").replace("alter @evdd[gain] = 1", f"alter @evdd[gain] = {gain}")
    output = run_edges(tmp_path, bench=bench)
    clean_or_voided(output, passes, "vdd bounces")


@pytest.mark.parametrize("high, passes", [(1.09, True), (1.11, False)])
def test_out_past_the_rails_on_the_quiet_ramp_voids_the_run(tmp_path, high, passes):
    # out at 1.962 V and 1.998 V against 1.1 vdd = 1.98 V
    output = run_edges(tmp_path, high=high)
    clean_or_voided(output, passes, "coarse ramp")


@pytest.mark.parametrize("swell, passes", [(0.06, True), (0.067, False)])
def test_out_past_the_rails_under_bounce_voids_the_run(tmp_path, swell, passes):
    # In phase out reaches 1.85 V + 3.6 V times swell, 2.066 V and 2.091 V, against
    # 1.1 vdd + 100 mV = 2.08 V.
    output = run_edges(tmp_path, swell=swell)
    clean_or_voided(output, passes, "leaves the rails under bounce in phase 1")


def test_inverted_comparator_voids_the_run(tmp_path):
    with pytest.raises(BenchError, match="coarse ramp"):
        figures(run_edges(tmp_path, inverted=True))


def test_missing_bench_fails():
    with pytest.raises(BenchError, match="missing"):
        bench_text("edge")
