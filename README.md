# passive-sensor-sizer

A Python 3.11 tool that sizes, draws and signs off the hysteretic comparator of the
resistance-to-period oscillator in our gas-sensing SoC, on the SKY130 1.8 V devices
(sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8). One typed specification,
designs/comparator.py, goes in. A SPICE subcircuit, a GDS drawn with gdstk from
our own device primitives, its LEF, a Verilog-A model compiled by OpenVAF and a
datasheet (doc/datasheet/comparator.rst) come out, all from the same sized object.

The comparator is not complete yet. What is built is the specification, gm/ID tables
of both devices at the five corners with the kit's resistors and junctions beside
them, the hand sizing of both candidate cores, the sizing engine for core B (chosen
by the core study in doc/comparator.rst) with its predictions and the check that
holds them against ngspice, the comparator's schematic, its trip, delay, supply,
bounce and edges benches, the comparator's layout, its Verilog-A model and datasheet, and the
runs at crossing corners and power-up (doc/crossings.rst). The oscillator and the
engine's runs over other specifications are not built. The bounce bench runs the kit's own
sky130_fd_sc_hd flip-flops as the period counter's least significant bit, and rides a
replica of that bit, scaled to 110 mVpp, on both supplies. The edges bench ramps inp
slowly through each trip point under bounce and counts out's crossings of vdd/2, which
must be one; two MIM capacitors, CF across the feedback resistor and CP from out back to
the driver's input, hold each decision while the bounce goes on. The layout is drawn from eleven sub-block cells
(the input pair, a common centroid, the resistors, the reference, the second stage and
the driver), each signed off on its own as well, placed inside an N-well guard ring
with the driver outside it and routed on met3 and met4, with every pin at the cell's
edge. It passes the kit's DRC, LVS and extraction, and signoff judges every row on the
extracted comparator. Our own check of the guard ring and the supply straps
(sizer/checks/layout.py) runs on it in CI. Every row of the specification holds after
extraction since the delay redesign (doc/comparator.rst, Delay redesign). What is not
built yet, and our own misses, are listed in signoff/pending.

## Set-up on a fresh machine

```
make
make test
```

`make` creates a virtual environment in .venv with the pinned packages of
pyproject.toml, builds the gm/ID tables into build/gmid (about 15 s on eight cores,
cached on the sweep deck, the kit's model files and the ngspice version), sizes the
comparator with the engine (build/sizing, build/predictions) and builds every view
from designs/comparator.py into build/. `make test` runs the tests, about 13 minutes
(760 s in the clean-clone CI on two cores at commit 771fc33), most of it in ngspice.
`.ci/run` does all of this from a fresh clone, then `signoff run` and the prediction
check, and prints its time: 2531 s on two cores at commit 771fc33.

`make benchmark` times the engine from the specification to a sized schematic with
the tables cached. Before the delay redesign it took 26.4 s on six cores and 27.3 s on
two (taskset -c 0,1), with 2 ngspice runs (the two trip runs of its correction pass),
against the plan's aim of 30 s and 10 runs. The redesign's feasible region is narrow,
so the search now runs 30 generations instead of 12, and `make` on six cores reported
89.9 s for the sizing, about 85 s of it in the search. That misses the aim of 30 s
and is listed in signoff/pending.

`make layout-check` runs our guard ring and strap check on build/gds/comparator.gds.
`python doc/floorplan.py` renders that GDS to doc/figures/comparator_floorplan.png.
`python doc/bounce.py` runs the bounce bench at ss_cold through `signoff sim` and plots
its search to doc/figures/bounce.png; it needs matplotlib (`pip install -e ".[doc]"`).

`make crossings` runs the trip, delay and supply benches at the crossing corners of
signoff/crossings.toml and at both ends of the input range, the bounce bench at ss_cold
and vcm 0.87 V, and the power-up bench, on the extracted comparator (five workers, or
`CROSSING_JOBS=N`). It is not part of CI; its figures are in doc/crossings.rst.

`make prediction`, after `signoff run`, holds the engine's predictions against
ngspice and against the `sizer:prediction:` rows of signoff/pending.

`make datasheet` writes doc/datasheet/ from the sized comparator and the run in build/signoff/comparator (SIGNOFF_RUN= and COMMIT= name another run).

`make model` writes build/model/comparator.va and compiles it with OpenVAF into
build/model/comparator.osdi, with the trip points and delays at tt of the finished signoff
run in build/signoff/comparator (or `SIGNOFF_RUN=folder`), else the engine's. `make
model-check` holds a model written from the run kept in tests/fixtures/signoff_72b702d
against what that run's extracted comparator printed on the trip and delay benches at tt,
and against the schematic's trip points from the same trip bench run here.

The core study is run by hand, after `make`:

```
python3 benches/studies/core_study.py --jobs 6 --out build/study
```

It calls `signoff sim` for each run and rewrites doc/core_study.rst and
doc/core_study.csv.

## Tools the project needs

These come with the machine, not from a package registry:

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and netgen), extraction and the benches |
| ngspice, Magic, netgen, KLayout | called by signoff, and by the benches and studies |
| OpenVAF (openvaf) | compiles the Verilog-A model for ngspice |
| SKY130 in $PDK_ROOT | device models and rule decks |
| python3.11 | the tool itself |

Sign-off is `signoff run signoff/comparator.toml`, run from the top of the project
after `make`. Its last line is the verdict, and only a last line of SIGNOFF PASS is
signed off. While parts of the comparator are still missing the verdict is SIGNOFF
OPEN, which means every failing item is on the list in signoff/pending.

## Layout of the repository

| path | contents |
|---|---|
| designs/comparator.py | the typed specification |
| sizer/spec.py | dataclass types of a specification, and load_spec that reads a design file |
| sizer/gmid.py | gm/ID tables: ngspice sweeps, cache and look-up |
| sizer/tables.py | the command that builds the gm/ID tables and the passives |
| sizer/passives.py | resistor values, resistor bodies and junctions per corner, beside the tables |
| sizer/sizing.py | the SciPy engine for core B, its correction pass and predictions |
| sizer/checks/prediction.py | the prediction check |
| sizer/checks/layout.py | our own check of the guard ring and the supply straps, KLayout on the GDS |
| sizer/equations.py | hand equations that give the first sizes, through the tables |
| sizer/circuit.py | device groups of the sized object |
| sizer/comparator.py | the sized comparator: reference, driver, core A and core B |
| sizer/netlist.py | SPICE writer |
| sizer/layout/ | rules, device, resistor and capacitor primitives, the input pair and sub-block cells, the comparator's floorplan (floorplan.py) and router (routing.py), the LEF writer |
| sizer/build.py | builds the views into build/ |
| sizer/datasheet.py | writes the datasheet from the sized object and a signoff run |
| sizer/model.py | Verilog-A writer, its figures from the engine or a signoff run, and the OpenVAF call |
| signoff/ | comparator.toml, crossings.toml (crossing corners and power-up), the copy of the locked limits, pending |
| netlist/ | committed copies of generated netlists |
| benches/ | trip, delay, supply, bounce and edges decks run by signoff, and benches/studies |
| tests/ | pytest, with tests/cases, tests/fixtures and tests/faults |
| doc/ | design document and design review table |

## Continuous integration

`.ci/run` installs what it uses, builds from source, runs `make test`, `make
layout-check`, `signoff run signoff/comparator.toml` and the prediction check, then prints its
count of ngspice runs, signoff/pending and its own time.
