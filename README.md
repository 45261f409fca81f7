# POHL

POHL (Primitives On IHP Layout) is a Python library that draws analog layout
primitives for the IHP SG13G2 process with `klayout.db`. Each primitive writes
its layout cell and its SPICE subcircuit in the same call: MOS rows with shared
diffusion and dummy fingers, common-centroid current mirrors, differential
pairs, guard rings, common-centroid arrays of MIM capacitors and `rppd`
resistor strings with dummy segments. Layer numbers
and rule values are read at run time from the kit's own files under
`$PDK_ROOT`.

The first release applies the library to the RC integrator of a fourth-order
continuous-time delta-sigma modulator for portable ultrasound. Its first block
is `ota`, a symmetrical OTA with cascodes, common-mode feedback and 5:1 output
mirrors, in `blocks/ota/`. The second is `trimcap`, one side's 3-bit trim
capacitor array with its switches and bit inverters, in `blocks/trimcap/`.
The third is `integrator`, the OTA with two trim arrays, two 50 kohm input
resistors and the reset switches laid out as one cell, in
`blocks/integrator/`, with its trim-code table and calibration routine. The
fourth is `bias`, the constant-gm reference that feeds the four
integrators' `ibias`, with its start-up and power-down, in `blocks/bias/`.
The fifth is `integrator_quad`, the four integrators and the bias block laid
out as one cell with their distribution wiring, in `blocks/integrator_quad/`.
The behavioural fourth-order modulator in `loop/` runs on the four extracted
integrators of that cell at every corner and gives the SQNR of the release.

## 1 Set-up

Two commands do all of the set-up on a fresh machine, from the project's root:

    make          # makes the Python environment where it is missing, then builds every layout and netlist into build/
    make test     # builds, then runs the unit tests, the matching check and the short sizing, agreement and RC checks

`make` picks its Python as listed below and prints it once at its start.

| Given | Python used |
|---|---|
| `PYTHON=...` on the command line or in the environment | that Python |
| an active virtual environment (`VIRTUAL_ENV`) | its `python` |
| neither | `build/venv/bin/python`, which `make` makes where it is missing |

The environment `build/venv` is made from `PYTHON_EXE`, or `python3` where
`PYTHON_EXE` is not set, with `--system-site-packages`, and takes the
packages of `pyproject.toml` from PyPI (`pip install -e '.[test]'`). The base
Python must be 3.11 or newer and hold `klayout` and `numpy`, as the kit's
KLayout Python does; a Python that lacks either ends in one line that says
so and how to give another. `make clean` removes `build/` and the
environment with it, and the next `make` makes it again. `PDK_ROOT` must
name the folder that holds `ihp-sg13g2`.

What each target needs beyond that Python is listed below.

| Target | Needs |
|---|---|
| `make`, `make doc` | `klayout` and `numpy` in Python, `PDK_ROOT` |
| `make test` | the above, `pytest`, `scipy`, `pydsm`, `ngspice` and `signoff` on `PATH` |
| `make size`, `make size-check`, `python -m sizing.bias` | `scipy` and `ngspice` |
| `make agreement`, `make wiring`, `make rc-check`, `make trim-table`, `make coefficients`, `make phase-study`, `make startup` | `ngspice` and `signoff` |
| `make kit-lvs` | the kit's KLayout LVS deck under `PDK_ROOT`, run by `PYTHON_EXE` |
| `make loop-design` | `pydsm` |
| `make loop-study` | `scipy` and `matplotlib`, and a sign-off run with the `loop` bench |

A bad size or a kit root without the kit ends in one line that names the
file, the group, the key and the rule, and leaves no output behind. A
failed recipe leaves no target that a later `make` would trust, and a second
`make` with nothing changed does nothing.

The results land as listed below.

| Path | Contents |
|---|---|
| `build/gds/`, `build/netlist/` | layouts and rendered netlists of every cell |
| `build/sizing/check/report.json` | the short search of `make size-check` |
| `build/sizing/agreement/agreement.json` | the schematic against the extraction of `make agreement` |
| `build/extracted/` | netlists of `signoff extract` |
| `build/signoff/integrator/` | the sign-off run: `report.json`, `spec/table.md`, each bench's runs |
| `doc/` | datasheets, with the tables that `make doc` writes from the last sign-off run |

The times below were measured by `.ci/run` on a clean clone of commit
`ba5e1bc`, held to two cores with an empty HOME, on a machine shared with
other work.

| Step | Time |
|---|---|
| `make`, the environment included | 23 s |
| `make test` | 502 s |
| `signoff run signoff/integrator.toml` | 1196 s |
| the whole of `.ci/run` | 1721 s |

## 2 Tools

The project needs the tools below on `PATH`.

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the benches over corners, the planted faults |
| `ngspice` | the benches in `benches/`, with the kit's OSDI models |
| `magic`, `netgen`, `klayout` | run by `signoff` |
| `make`, `patch` | the build and the planted faults |

Sign-off is `signoff run signoff/integrator.toml`, which judges what `make`
has built. Only a run whose last line is `SIGNOFF PASS` is signed off. Items
that are not met yet are listed in `signoff/pending` with their reasons.

`.ci/run` installs what it needs, runs `make` and `make test`, prints
`signoff/pending`, runs `signoff run signoff/integrator.toml` and fails when
sign-off fails. It prints the time of each stage. The planted faults of
sign-off run `make` in copies of the project, so `.ci/run` gives them the
environment's Python as `PYTHON`. After a sign-off run, `make doc` writes the
tables and the layout pictures of the OTA, trim array and integrator
datasheets in `doc/`. After a change to the integrator, `make trim-table`
writes a new trim-code table from the ladder of the extracted integrator at
the typical corner, and the `wrong_trim_table` fault patch with it; both are
committed. `python -m sizing.ladder LOG` proposes C0 and the unit of the
trim arrays from that ladder. `make coefficients` writes the integrator's
loop coefficients at every corner from the last sign-off run, and
`make phase-study` measures where its excess phase comes from. The bias
block is sized by `python -m sizing.bias`, and `make startup` writes its
start-up waveform at the cold corner.

`make matching` (part of `make test`) runs the matching check,
`python -m pohl.matching --every CELLS`, on every built block. It reads each
GDS with its rendered netlist and fails, naming the cell and the array, where
a matched row lacks a dummy at an end, where a dummy's gate is not on the
rail that holds it off, or where a matched group lacks its guard ring.
`make missing-dummy` deletes one dummy finger from the OTA's built GDS. The
`missing_dummy` fault of sign-off does so in a copy of the project and must
fail the check there.
`make kit-lvs` writes the schematic of `integrator_quad` as CDL
(`python -m pohl.cdl`) and runs the kit's own LVS deck on it; it is run
outside CI. The gallery of primitives is built by
`python -m pohl.gallery build --block LAYOUT SIZES`, which draws a block's
`gallery_cells` without loading the block's layout module into the gallery.

The NTF of the behavioural modulator is synthesised by pydsm
(`synthesizeNTF`, a package of the test extras, which is built from source
against CBLAS, so `.ci/run` installs `libopenblas-dev` where it is missing).
`make loop-design` writes it to `loop/ntf.csv` and the loop's scaled rates
and full scale to `loop/design.csv`; both are committed, and the `loop`
bench reads them without pydsm. The unit tests compare the ideal loop's
SQNR with pydsm's own simulation of the same NTF. `make loop-study` writes
the study of `doc/loop.rst` from the last sign-off run.

The OTA is sized by `make size`, a differential evolution over batch ngspice
runs of the project's benches at the six corners, on the schematic with the
wiring capacitance of the last extraction (`blocks/ota/wiring.csv`, written by
`make wiring`). `make agreement` compares that schematic with the extracted
netlist at one corner. The method and the runs are described in
`doc/sizing.rst`.

## 3 Layout of the repository

The folders are listed below.

| Path | Contents |
|---|---|
| `pohl/` | the library: kit rules, primitives, grid router, gallery, renderer, matching check, CDL writer |
| `blocks/ota/` | OTA topology (SPICE), `sizes.toml`, wiring table and layout generator |
| `blocks/trimcap/` | trim array topology, `sizes.toml` and layout generator |
| `blocks/integrator/` | integrator topology, `sizes.toml`, layout generator, trim-code table and its generator, RC check, loop coefficient table and its generator |
| `blocks/bias/` | bias reference topology, `sizes.toml` and layout generator |
| `blocks/integrator_quad/` | four-integrator cell topology, `sizes.toml` and layout generator |
| `loop/` | behavioural modulator: NTF, loop filter, exact discrete-time simulation, spectrum, the `loop` bench |
| `sizing/` | batch ngspice sizing of the OTA, wiring table, agreement check, report; C0 and unit of the trim arrays from the code ladder |
| `benches/` | ngspice benches (`ac`, `slew`, `swing`, `op`, `cmloop`, `switch`, `codecap`, `loopgain`, `reset`, `transfer`, `trim`, `ladder`, `biasout`, `supply`, `quadsupply`), their control scripts, the AC set-up of the RC benches and the bias block's include |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |
| `doc/` | OTA, trim array, integrator, bias and four-integrator datasheets, the modulator study, the design review table and the generators of their tables |
