# zebkit

zebkit is a Python library of SKY130 analog layout primitives that writes Magic
Tcl. Each primitive is a function that takes sizes and returns a cell with its
Tcl, its ports and its bounding box, and a second, separate function writes the
SPICE subcircuit that the layout must match. Bad parameters raise an error
before any Tcl is written, and the same parameters always give the same Tcl.

The first block built from these primitives is a low-noise 1.8 V bandgap
reference with an RC output filter and a fast turn-on path. Four of its
cells are laid out and signed off for DRC, LVS and extraction: the
common-centroid PNP core `pnp_core`, the interdigitated core resistor string
`rstring`, the output filter `rc_filter` (the Rc string beside the C0 MiM
array) and `rstring_xhigh`, the same string in res_xhigh_po, which proves that
string in layout and is not simulated. The whole block is drawn at transistor level in xschem,
and signoff holds that schematic to the rows that the `tc`, `psrr`, `noise`,
`loop` and power-up (`tran`) benches measure (`doc/bandgap.rst` is the design
page, and `doc/noise_study.rst` the study that sized A1, the mirror and the
filter for noise and supply current). The other layouts are open items in
`signoff/pending`. VREF is fed through the filter resistor Rc, so it must
drive a high-impedance input such as a MOS gate and supply no DC current.
Every figure is measured with no DC load and at most 1 pF on VREF. A capless
LDO fed by this reference follows.

## Install and use

```
make          # writes the Tcl, runs Magic and xschem, puts GDS, netlists and bench decks into build/
make test     # makes .venv with the package and pytest on first use, then runs the tests
```

The library itself needs nothing outside the Python standard library, and
`pip install .` installs it alone. `make test` builds first, because the bench
tests and the guard cases simulate the built netlists.

`make drawn` rewrites the generated cell schematics after a change of
`design/bandgap/sizes.py`. `make figures` runs signoff on the committed
sources and writes the bench tables of the design page, and `make study` runs
the noise study on them and writes its tables. `make pole` prints the filter's
tau and pole at each corner of the configuration, computed from the unit counts
and the kit's model files, beside an AC run of the `rc_filter` netlist and of
the extracted `rc_filter`. `make resistor-note` runs one unit of the kit's
res_xhigh_po and one of res_high_po as signoff runs them and sets their noise
against 4kTR and their change with temperature against the kit's coefficients
(the page on the resistor string explains why). It fails where res_high_po
misses, because the design's resistors are res_high_po.
`make check-layout` runs the layout check, a KLayout script, on the built
GDS of every laid-out cell. It finds each guard ring and dummy that the cell
must have, from a table of its own, and checks rule capm.10, which the
sign-off decks leave out. `make test` runs it too.
`make branches` gives the current of every VDD branch by device on the
schematic at tt and ss_cold, checks that the branches add up to the supply
current, and gives the gate bus over A1's tail node.
`make turnon` runs the turn-on path's three limits and the start-up studies
with offset and mismatch on the schematic (72 runs, four at once); with
`RST=FILE` it also writes their tables, which the design page includes.
`make solver-count` counts ngspice errors, withheld figures and nodes outside
the rails over 1,590 runs on the schematic (`op` with 100 mismatch samples and
every other bench once, at the five locked corners and at 1.62, 1.8 and
1.98 V, two at a time); with `RST=FILE` it also writes its tables.
`make pictures` redraws the layout pictures of the primitive pages from the
built GDS with KLayout.

`signoff run signoff/bandgap.toml` then signs off what `make` built. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Tools

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off (DRC, LVS, extraction, benches over corners, faults); the project needs it |
| Magic | turns zebkit's Tcl into layout and GDS |
| Netgen | LVS, run by signoff |
| KLayout | the kit's DRC deck, run by signoff, the layout check and the layout pictures in `doc/` |
| xschem | the schematics and the benches |
| ngspice | the benches, run by signoff, and the studies, the pole's AC runs and the resistor note |

The kit is sky130A under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `zebkit/` | the library, with `loop.py`, the command that runs the loop-gain bench on a split netlist, and `linear_sim.py`, which writes and runs decks as signoff does and runs the resistor note |
| `design/bandgap/` | the bandgap's xschem cell schematics and symbols, the testbenches `tb_*.sch`, `sizes.py` with every device size, `schematics.py`, which writes the cell schematics from it, `cells.py`, which builds the layouts, `layout_check.py`, the check of every guard ring, dummy and capm.10, `pole.py`, the filter pole computed from the model files, `noise_study.py`, the noise study, and `turnon_study.py`, the turn-on limits and start-up studies |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `tests/` | unit tests; test inputs written here are in `tests/cases/`, among them `layout_cases.py`, which writes the small GDS cases of the layout check at test time |
| `doc/` | the design page, the noise study, the primitive pages (`pnp_array.rst`, `res_string.rst`, `mim_array.rst`), the layout pictures with the script that draws them, and the design review |
