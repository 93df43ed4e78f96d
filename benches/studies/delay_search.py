"""The engine's search with a stricter delay model: python benches/studies/delay_search.py [--tolerance 0.45] ...

Runs the differential evolution of sizer/sizing.py without its correction pass and prints
the best sizing and its margins, for a delay tolerance, wiring allowance, unit current and
driver limit other than the design's. No ngspice run is made.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from scipy.optimize import differential_evolution

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizer import sizing  # noqa: E402
from sizer.spec import load_spec  # noqa: E402
from sizer.gmid import Tables  # noqa: E402
from sizer.passives import Passives  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(prog="python benches/studies/delay_search.py")
    parser.add_argument("--tolerance", type=float, default=sizing.TOLERANCE["delay"])
    parser.add_argument("--g-ff", type=float, default=sizing.WIRING_FF["g"])
    parser.add_argument("--dp-ff", type=float, default=sizing.WIRING_FF["dp"])
    parser.add_argument("--o1-ff", type=float, default=sizing.WIRING_FF["o1"])
    parser.add_argument("--o2-ff", type=float, default=sizing.WIRING_FF["o2"])
    parser.add_argument("--unit-ua", type=float, help="the reference's unit current")
    parser.add_argument("--limit-ua", type=float, help="the driver's current limit")
    parser.add_argument("--generations", type=int, default=sizing.GENERATIONS)
    parser.add_argument("--population", type=int, default=sizing.POPULATION)
    arguments = parser.parse_args()

    sizing.TOLERANCE["delay"] = arguments.tolerance
    sizing.WIRING_FF.update({"g": arguments.g_ff, "dp": arguments.dp_ff, "o1": arguments.o1_ff, "o2": arguments.o2_ff})
    spec = load_spec(ROOT / "designs" / "comparator.py")
    if arguments.unit_ua is not None:
        spec = replace(spec, reference=replace(spec.reference, unit_current_ua=arguments.unit_ua))
    if arguments.limit_ua is not None:
        spec = replace(spec, driver=replace(spec.driver, limit_current_ua=arguments.limit_ua))

    tables = Tables.load(ROOT / "build" / "gmid")
    passives = Passives.load(ROOT / "build" / "gmid", tuple(corner.name for corner in spec.corners))
    models = sizing.Models(spec, tables, passives)
    seed = sizing.seed_choice(spec)

    def objective(vector) -> float:
        choice = replace(sizing.Choice.from_vector(vector), hysteresis_correction=seed.hysteresis_correction)
        return sizing._score(models, spec, choice)[0]

    found = differential_evolution(objective, list(sizing.Choice.BOUNDS.values()), seed=sizing.SEED,
                                   maxiter=arguments.generations, popsize=arguments.population, tol=0.0, atol=0.0,
                                   polish=False, init="latinhypercube", x0=seed.vector(),
                                   integrality=[name in sizing.Choice.INTEGERS for name in sizing.Choice.BOUNDS],
                                   updating="immediate", workers=1)
    best = replace(sizing.Choice.from_vector(found.x), hysteresis_correction=seed.hysteresis_correction)
    _, margins, figures, _ = sizing._score(models, spec, best)
    if not margins:
        print("no sizing could be evaluated")
        return 1

    print(best)
    for name, value in sorted(margins.items(), key=lambda item: item[1]):
        print(f"  {name:24s} {float(value) * 100:+7.1f} %")
    worst = max(figures["delay_ns"], key=figures["delay_ns"].get)
    print(f"  delay model {float(figures['delay_ns'][worst]):.2f} ns ({worst}), area model {figures['area_um2']:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
