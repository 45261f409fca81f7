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

## 1 Set-up

Two commands do all of the set-up on a fresh machine, from the project's root:

    make          # builds every layout and netlist from source into build/
    make test     # builds, then runs the unit tests (pytest)

`make` needs a Python 3.11 or newer with `klayout`, `numpy` and `scipy`, given
as `PYTHON=...` or through `$PYTHON_EXE`. `make test` also needs `pytest`, and
runs a short sizing run at one corner, the agreement of the OTA schematic
with its extraction, and `make rc-check`, which sums the terms of the
integrator's in-band RC from its extracted elements and checks the sum
against the measured RC, after the unit tests. `pip install -e '.[test]'` installs
the packages.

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

`.ci/run` installs what it needs, runs `make test`, prints `signoff/pending`,
runs `signoff run signoff/integrator.toml` and fails when sign-off fails. It
prints the time of each stage. After a sign-off run, `make doc` writes the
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
| `pohl/` | the library: kit rules, primitives, routing helpers, gallery, renderer |
| `blocks/ota/` | OTA topology (SPICE), `sizes.toml`, wiring table and layout generator |
| `blocks/trimcap/` | trim array topology, `sizes.toml` and layout generator |
| `blocks/integrator/` | integrator topology, `sizes.toml`, layout generator, trim-code table and its generator, RC check, loop coefficient table and its generator |
| `blocks/bias/` | bias reference topology, `sizes.toml` and layout generator |
| `sizing/` | batch ngspice sizing of the OTA, wiring table, agreement check, report; C0 and unit of the trim arrays from the code ladder |
| `benches/` | ngspice benches (`ac`, `slew`, `swing`, `op`, `cmloop`, `switch`, `codecap`, `loopgain`, `reset`, `transfer`, `trim`, `ladder`, `biasout`, `supply`), their control scripts, the AC set-up of the RC benches and the bias block's include |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `tests/` | pytest tests, own inputs in `cases/`, planted faults in `faults/` |
| `doc/` | OTA, trim array, integrator and bias datasheets and the design review table |
