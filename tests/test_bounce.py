# The bounce bench on a stand-in comparator whose trip points follow its rails by set amounts
import pytest

from bench_runner import TYPICAL, BenchError, assemble, bench_text, figure, figures, run, standard_cells

VDD = TYPICAL["vdd"]


def rail_comparator(rise_common: float = 0.0, fall_difference: float = 0.0, inverted: bool = False,
                    high: float = 1.0) -> str:
    # Trips at +-10 mV through a 1 ns state node. The rising trip falls by rise_common for every 110 mV
    # that vdd and vss rise together, and the falling trip rises by fall_difference for every 110 mV that
    # vdd - vss grows, so the first moves only under bounce in phase and the second only in antiphase.
    state = "min(max(v(state), 0), 1)"
    if inverted:
        state = f"(1 - {state})"
    return f""".subckt comparator inp inn out vdd vss
bdecide decide 0 v = 0.5*(1 + tanh(1e5*(v(inp) - v(inn) + 10m*(2*v(state) - 1)
+ + {rise_common}*(1 - v(state))*(v(vdd) + v(vss) - {VDD})/0.11
+ + {fall_difference}*v(state)*(v(vdd) - v(vss) - {VDD})/0.11)))
rstate decide state 1k
cstate state 0 1p
bout out vss v = {high}*v(vdd, vss)*{state}
rsupply vdd vss 1meg
.ends comparator
{standard_cells()}"""


def run_bounce(tmp_path, params: dict | None = None, **options) -> dict[str, list[float]]:
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = assemble(bench_text("bounce"), {**TYPICAL, **(params or {})}, cells=rail_comparator(**options))
    return figures(run(tmp_path, deck, timeout=300))


# The bench prints the far end of the final 0.25 mV bracket, so a shift reads up to 0.25 mV high.
BRACKET_MV = 0.25


@pytest.fixture(scope="module")
def quiet_run(tmp_path_factory):
    return run_bounce(tmp_path_factory.mktemp("quiet"))


def test_quiet_comparator_reads_one_bracket_and_full_ripple(quiet_run):
    found = quiet_run
    assert figure(found, "quiet_rise_mv") == pytest.approx(10, abs=0.1)
    assert figure(found, "shift_mv") == pytest.approx(BRACKET_MV / 2)
    # two values a level, one for each pin
    assert len(found["ripple_mvpp"]) >= 16
    assert found["ripple_mvpp"] == pytest.approx([110] * len(found["ripple_mvpp"]), abs=0.01)


@pytest.mark.parametrize("rise, fall", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_largest_shift_over_edges_and_phases(tmp_path, rise, fall):
    # the rising trip moves in phase only and the falling one in antiphase only
    found = run_bounce(tmp_path, rise_common=rise, fall_difference=fall)
    for name, moved in (("shift_in_phase_mv", rise), ("shift_antiphase_mv", fall), ("shift_mv", 2e-3)):
        assert 1e3 * moved <= figure(found, name) <= 1e3 * moved + BRACKET_MV


@pytest.mark.parametrize("rise, beyond", [(7.5e-3, False), (8.5e-3, True)])
def test_search_band_edge(tmp_path, rise, beyond):
    # the search brackets up to 7.875 mV; past it the bench prints the band, which fails the row anyway
    deck = assemble(bench_text("bounce"), TYPICAL, cells=rail_comparator(rise_common=rise))
    output = run(tmp_path, deck, timeout=300)
    shift = figure(figures(output), "shift_mv")
    if beyond:
        assert shift == 8.0
    else:
        assert 1e3 * rise <= shift <= 1e3 * rise + BRACKET_MV
    assert ("beyond the search band" in output) == beyond


@pytest.mark.parametrize("clock, passes", [("40.3meg", True), ("40.5meg", False)])
def test_counter_must_toggle_at_twenty_megahertz(tmp_path, clock, passes):
    # 20.15 MHz is 0.75 % off and 20.25 MHz 1.25 %
    if passes:
        assert figure(run_bounce(tmp_path, {"clock": clock}), "bit_mhz") == pytest.approx(20.15, abs=0.01)
    else:
        with pytest.raises(BenchError, match="toggles at"):
            run_bounce(tmp_path, {"clock": clock})


@pytest.mark.parametrize("share, passes", [(0.91, True), (0.89, False)])
def test_counter_must_swing_rail_to_rail(tmp_path, share, passes):
    # the bit settles at its own supply, 9 % and 11 % below the comparator's
    params = {"counter_supply": share * VDD}
    if passes:
        assert figure(run_bounce(tmp_path, params), "bit_swing_v") == pytest.approx(share * VDD, rel=0.01)
    else:
        with pytest.raises(BenchError, match="not rail to rail"):
            run_bounce(tmp_path, params)


def test_counter_edges_against_their_limit(quiet_run, tmp_path):
    slowest = max(figure(quiet_run, "bit_rise_ns"), figure(quiet_run, "bit_fall_ns"))
    run_bounce(tmp_path / "above", {"edge_limit": f"{1.05 * slowest:.4f}n"})
    with pytest.raises(BenchError, match="to rise"):
        run_bounce(tmp_path / "below", {"edge_limit": f"{0.95 * slowest:.4f}n"})


@pytest.mark.parametrize("high, passes", [(1.09, True), (1.097, False)])
def test_out_past_the_rails_under_bounce_voids_the_run(tmp_path, high, passes):
    # Quiet, out stays under 1.1 vdd either way; under antiphase bounce it reaches 2.027 V and 2.040 V
    # against 1.1 vdd + 55 mV = 2.035 V.
    if passes:
        assert figure(run_bounce(tmp_path, high=high), "shift_mv") == pytest.approx(BRACKET_MV / 2)
    else:
        with pytest.raises(BenchError, match="leaves the rails at the level"):
            run_bounce(tmp_path, high=high)


def test_inverted_comparator_voids_the_run(tmp_path):
    with pytest.raises(BenchError, match="out starts"):
        run_bounce(tmp_path, inverted=True)


def test_missing_bench_fails():
    with pytest.raises(BenchError, match="missing"):
        bench_text("bounces")


# Reader of the design document's bounce figure

def figure_module():
    import importlib.util
    from bench_runner import ROOT
    spec = importlib.util.spec_from_file_location("bounce_figure", ROOT / "doc" / "bounce.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOG = """quiet_rise_mv = 1.0090900000e+01
quiet_fall_mv = -6.233100000e+00
level 1: phase 1 sense 1 at 0.959966 V flipped 0
level 2: phase 1 sense 1 at 0.960216 V flipped 1
"""


def test_figure_reads_levels_and_quiet_trips():
    levels, quiet = figure_module().read_levels(LOG)
    assert quiet == {"rise": 10.0909, "fall": -6.2331}
    assert [(level["index"], level["flipped"]) for level in levels] == [(1, False), (2, True)]
    assert levels[1]["level"] == 0.960216


@pytest.mark.parametrize("text, message", [
    (LOG.replace("flipped 1", "flipped yes"), "unparsed"),
    (LOG.replace("level 2:", "level 3:"), "out of order"),
    ("\n".join(LOG.splitlines()[1:]), "quiet"),
    ("\n".join(LOG.splitlines()[:2]), "no search level"),
])
def test_figure_rejects_garbled_logs(text, message):
    module = figure_module()
    with pytest.raises(module.FigureError, match=message):
        module.read_levels(text)


def test_figure_rejects_missing_and_short_waves(tmp_path):
    module = figure_module()
    with pytest.raises(module.FigureError, match="missing"):
        module.read_wave(tmp_path / "wave-1")
    (tmp_path / "wave-1").write_text("0 1.8 0 0\n1e-9 1.8 1e-9 0\n")
    with pytest.raises(module.FigureError, match="four waveforms"):
        module.read_wave(tmp_path / "wave-1")


def test_figure_takes_the_last_setting():
    module = figure_module()
    assert module.read_parameter(".param vcm=0.95\n.param rate=250\n.param vcm=0.87\n", "vcm") == 0.87
    with pytest.raises(module.FigureError, match="vcm"):
        module.read_parameter(".param vdd=1.8\n", "vcm")
