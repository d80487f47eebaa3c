# nameplate-sizer

nameplate-sizer turns an analog block's specification rows into a sized SKY130 cell with its layout, views and datasheet. It sizes from gm/ID tables and mismatch fits that it measures itself in ngspice, draws every device with its own gdstk primitives, and hands the result to `signoff`, which runs the kit's DRC, Magic extraction, netgen LVS and our benches on the extracted netlist.

Block 1 is the adaptive-biased fully differential OTA (1.2 V, 3 uA). Its central cell, `adaptive_ota_pair` (the PMOS input pair of the sized design as a common-centroid array in its own n-well, with its PMOS tail), is drawn and passes DRC, LVS and extraction, and the gm/ID tables and mismatch fits that the sizer uses are built from our own ngspice runs (see `doc/device_tables.md`). The sizer's model predicts every binding row of a candidate design at all 15 corner points from those tables and fits (see `doc/adaptive_ota_prediction.md`), and its design targets stand in `blocks/adaptive_ota/spec.yaml`. The sizer sizes both pair polarities against those targets, with each NMOS mirror judged in its LVT and its standard-threshold flavour, draws both in full (bias core, start-up and common-mode sense included), confirms each by simulation on the schematic (dc at every corner point and on 200 samples at its worst point, ac and loop at every point, slew at every corner at -40 C) in up to three rounds that correct its predictions by the measurements, and chooses the polarity on the measured margins (see adaptive_ota: sizing both pair polarities); it chose the PMOS pair, and `adaptive_ota_pair` is drawn with that pair and tail. The design stands in `blocks/adaptive_ota/sized.yaml`, and its schematic, `blocks/adaptive_ota/adaptive_ota.spice`, is rendered from it. `signoff run` judges every binding row on that schematic with the benches dc, ac, loop, slew and startup, each of which is tested on a behavioural stand-in; the phase margin, both slew rates and the start-up time miss there (see `doc/adaptive_ota.md`). Because ngspice holds the kit's xhrpoly flat with temperature, our own bench `nameplate-sizer kit-law` (`make kit-law`) gives every xhrpoly the kit's law and can put the extracted `adaptive_ota_pair` in place of the schematic's pair, for the supply current at every corner point and the UGF at -40 C. Everything that is not built or not met stands in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | builds the default block as far as it exists: the GDS of `adaptive_ota_pair` and of the test structure `primitive_samples` in `build/gds/`, the gm/ID tables in `build/tables/`, the mismatch fits in `build/pelgrom/`, the predictions of the starting designs and the study circuit in `build/adaptive_ota/predictions.txt`, the sizing of both polarities (the feasibility report `build/adaptive_ota/feasibility.json`, its text `sizing.txt`, the chosen design drawn in full `sized.yaml`, each polarity's drawn design `sized_nmos_pair.yaml` and `sized_pmos_pair.yaml` with its netlist, benches and signoff configuration in `nmos_pair/` and `pmos_pair/`, and the sizing page, all in `build/adaptive_ota/`), and the schematic `blocks/adaptive_ota/adaptive_ota.spice` rendered from the committed design |
| `make check` | builds the same, runs the unit and flow tests, the layout check and `signoff run signoff/adaptive_ota.toml` on what was just built |

`make tables`, `make pelgrom`, `make predict`, `make size`, `make netlist`, `make gds`, `make check-layout` (common centroid, dummies, closed tap rings and the implants' enclosure of diffusion and tap in every drawn cell, read from its GDS into `build/CELL/layout_check.json`), `make kit-law` (the kit-law bench with the drawn pair) and `make unit` (the unit tests alone, in seconds) run single steps, `make plots` redraws the committed plots in `doc/plots/`, `make subtractor-doc` rewrites the derivation in `doc/subtractor.md`, `make sized` copies the chosen design and the sizing page from the build to their committed places (a flow test fails while the committed copies differ from the build), and `make netlist` renders the schematic from the committed design (a unit test fails while the committed schematic differs from its render). `nameplate-sizer predict DESIGN.yaml` prints every binding row of one design, or of the sized design in `blocks/adaptive_ota/sized.yaml`, at every corner point, with the kit's resistor law or, given `--resistor-law ngspice`, the flat one that ngspice simulates. A failing test that is listed under `tests:` in `signoff/pending` is printed as a listed miss and does not fail the run; any other failure does.

On a fresh machine each command first installs the Python packages from `pyproject.toml`, so nothing else has to be typed first. `.ci/run` does the same, calls `make check`, and prints `signoff/pending` and its own wall time.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Tools and packages

| what | from | used for |
|---|---|---|
| numpy, scipy, sympy, jinja2, gdstk, pyyaml, klayout, pytest | PyPI | the package and its tests; `make check-layout` runs on the klayout module of the EDA tools' own Python (`$PYTHON_EXE`) |
| matplotlib | PyPI | `make plots` only |
| signoff | installed on the machine | the project's sign-off: DRC, LVS, extraction, benches, lock |
| ngspice, Magic, netgen, KLayout | installed on the machine | simulation, extraction and DRC (signoff calls the last three) |
| sky130A process kit | `$PDK_ROOT` | models, model bins, mismatch parameters, DRC decks |
| make, rsync | Debian | the Makefile and the copy of the locked limits |

Every package named here is served by its registry under that name.

The locked limits under `signoff/` are copied from the shared lock with `rsync -rl --exclude pending` and are never edited here. `signoff lock` compares them.
