# namsa

namsa sizes analog blocks on SKY130 from gm/ID tables that it builds itself
with batch ngspice, and proves every size it predicts in ngspice 45 and in a
layout signed off after Magic RC extraction. Its design loop re-derives the
LDO generator of "Redesigning Power Systems on a Single Chip Micro Mote with
Berkeley Analog Generator Low Dropout Series Regulator Generation" (sections
2.2, 2.3 and Appendix D) and extends it to corners, a load range,
large-signal error, mismatch, compensation and layout.

The first release holds a PMOS-pass LDO (`ldo`, a five-transistor error
amplifier with a MIM load bank), laid out whole and run through sign-off,
and is to hold a rail-to-rail class-AB reference buffer (`abbuf`). The
buffer is not built yet, and signoff/pending names it (plan step 8). The
specification is signoff/ldo.limits.toml and signoff/abbuf.limits.toml.

## 1. State of this release

This tree holds steps 1 and 2 of the plan. Step 1 is the project skeleton,
the layout primitives and a hand-sized LDO (now
tests/cases/ldo_hand/design.yaml, hand-written) drawn with them; the LDO
passes DRC, LVS and extraction in signoff. Step 2 is the
gm/ID characterisation: `namsa tables` builds one table per flavour, corner
and temperature from the kit's models, and namsa.char.lookup reads them by
L, V*, VDS and VBS, with a table of its own for each finger width that a
design names. Of step 3 it holds the predictors that the design loop
uses, each held to ngspice on the hand-sized LDO: the spec loader
(`namsa spec`), the closed-loop operating point (namsa/dcop.py), the
small-signal engine (namsa/lti.py) and the amplifier's offset sigma
(namsa/mismatch.py), with the kit's poly resistor and MIM plate at each
corner (namsa/passive.py). `namsa size specs/ldo.yaml` (namsa/blocks/ldo.py)
is the least-current design loop over the window, the bleed's two forms and
the compensation (cc, the load bank and a poly nulling resistor rz), and
designs/ldo/design.yaml and cells/ldo.spice are its output; no candidate
meets every row of the specification, so they hold the best one with its
failing rows marked (LDO sizing). The layout draws rz with the project's
own poly resistor primitive. Of step 4 it holds the benches of every regulator
row (benches/, plain ngspice decks that signoff runs on the RC-extracted
cell, LDO benches) and the prediction study (`namsa study`,
Prediction study), which sizes each specification of tests/cases/study,
simulates its netlist with the same benches at four corners and holds the
predictors to the simulation. Of step 4c it holds the window study (LDO
window): the hot window in numbers from the tables
(`python3 -m namsa.window_analysis`), design changes measured in ngspice
and ranked (`python3 -m namsa.attempts`, records in doc/window), and the
two that helped as options of the design loop, an output-side load leg
that the kept design takes and a thick-oxide input pair (nfet_g5v0d10v5,
with its tables and layout primitive) that specs/ldo.yaml does not name,
since lti.py does not hold its loop. Everything not met or not built
stands in signoff/pending, which CI prints. The hand design and its operating
window are in "LDO, hand-sized design of step 1", the tables in
Characterisation and the predictors in Predictors.

## 2. Tools

namsa needs these tools on the PATH. They come with the machine image
(`chip` kind); the Python packages install from PyPI.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| ngspice 45 | window probe, benches, characterisation |
| Magic, Netgen, KLayout | run by `signoff` for extraction, LVS and DRC |
| SKY130 (`$PDK_ROOT/sky130A`) | models (libs.tech/combined/sky130.lib.spice) and rule decks |
| Python 3.11 with numpy, PyYAML, klayout, matplotlib (PyPI) | the `namsa` package, layout with klayout.db, figures |
| GNU make, pytest | build and tests |

`signoff run signoff/ldo.toml` is the sign-off. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending.

## 3. Commands

Each command does its own set-up on a fresh machine (it installs the
package and its Python dependencies with pip).

    make ldo      # main job: build/cells/ldo.spice and build/gds/ldo.gds from design.yaml
    make test     # the tests

Further targets:

    make tables       # gm/ID tables, 5 flavours at 5 corners, and the passive table, build/tables/
    make figures      # tt tables and the figures of Characterisation, doc/figures/*.png
    make primitives   # one GDS per layout primitive, build/gds/prim_*.gds
    make window       # window probe of cells/ldo.spice, build/window/window.csv
    make netlist      # renew the committed cells/ldo.spice from design.yaml
    make size         # namsa size specs/ldo.yaml: designs/ldo/design.yaml and cells/ldo.spice
    make resize       # size again into build/size and fail unless it equals the committed design
    make study        # the prediction study; fails unless signoff/pending lists its misses
    make study-update # write doc/study.rst and the study rows of signoff/pending
    make study-mismatch   # renew the committed 40-sample runs of the study's cases
    namsa spec specs/ldo.yaml             # check a spec YAML, print it normalised
    python3 -m namsa.probe                # lti.py against an ngspice stability probe
    python3 -m namsa.window --spec FILE   # window probe at a spec's conditions
    python3 -m namsa.margins              # saturation margins of dcop.py against an ngspice op
    python3 -m namsa.window_analysis      # the hot window in numbers from the tables (LDO window)
    python3 -m namsa.attempts run --cell FILE --name NAME --record FILE   # a design change in ngspice
    python3 -m namsa.attempts rank RECORD... --base RECORD   # records by the design loop's ranking
    python3 -m namsa.mismatch predict     # offset sigma of the amplifier, per device
    python3 -m namsa.mismatch run --samples 40 --seed 1 --out FILE   # Monte Carlo of the cell
    signoff run signoff/primitives.toml
    signoff run signoff/ldo.toml

`namsa tables` takes `--flavours`, `--corners`, `--temps`,
`--condition CORNER:TEMP`, `--lengths` and `--widths`; a table is rebuilt when the kit's
model files, the ngspice version or the grid change. It also builds the
passive table (build/tables/passive.json: the poly resistors and the MIM
plate at each corner with the passive corner the specification pairs with
it), alone with `--passive`. Parallel ngspice runs
never exceed the cores the process may use, or NAMSA_JOBS if that is fewer.

`python3 -m namsa.probe` and `python3 -m namsa.window` take `--spec FILE` for
vref, iref, supplies, loads and corners; without it they run the first
release's conditions. A condition without a regulated state is a row of the
table with its reason, and the probe then exits 1 after the table. The
window marks a corner locked only when the spec names it.

A spec key that the design loop cannot honour is refused with exit 2 and
one line naming the key: a non-zero `rsource`, `load_pole` true, a `v_res`
other than 10 mV, and `l_dict.amp_mir` or `l_dict.bleed` lists other than
`l_dict.amp_tail`'s. `psrr_fbw` sets the frequency of the PSRR row.
`cload` is the largest external load capacitance, and the phase margin
rows are judged at zero and at it. `out_of_reach` names binding rows
recorded out of reach, which the ranking takes after the others.
`th_options` names the thresholds the search chooses among for the input
pair, th_dict's first (the thick-oxide `g5v0d10v5` beside `standard`). A length or temperature that the tables lack stops `namsa size` with
exit 2 and the `namsa tables` command that builds it.

`namsa size` exits 0 when its design meets every row, 3 when no candidate
does (it still writes the best one), 4 when the search reaches its
candidate bound before it finishes (it writes the best one so far, and
`make size` and `make resize` fail), 2 on a bad spec and 1 on a failed run,
a dc solver failure included.

`namsa study` exits 0 when signoff/pending lists exactly the misses of the
run and doc/study.rst equals the run's report, and 1 otherwise.

CI (`.ci/run`) builds the tables, runs the tests, sizes the LDO again and
compares it with the committed design, runs the prediction study, builds
the layouts, runs both sign-off configurations whole and prints
signoff/pending.

## 4. Tree

    namsa/          Python package (char/, layout/, blocks/, netlist.py, window.py, spec.py,
                    dcop.py, lti.py, mismatch.py, passive.py, probe.py, margins.py, bench.py,
                    study.py, attempts.py, window_analysis.py, cli.py)
    designs/ldo/    design.yaml of the LDO
    cells/          block netlists and primitive schematics
    benches/        ngspice decks of the rows and the study, and the area command
    signoff/        configurations, the locked limits, pending
    doc/            design pages, review table, CI budget
    tests/          pytest, with cases/ (test inputs written here)
