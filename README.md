# AGMAT

AGMAT is a library of tapped, guard-ringed standard cells for IHP SG13G2 (the open 130 nm SiGe process), to be sized for matched rise and fall delay, for clock and timing paths where skew is jitter. No cell is sized for it yet, and the drawn NAND2_X1 and AOI21_X1 fail the specification's FO4 skew row at both corners. Every cell is placed and routed by an exact solver and drawn by a thin KLayout PCell. The solver proves that no narrower cell exists on the row's grid.

A cell starts as a transistor topology in `cells/CELL.spice`, with widths in units of a base width, and its drive, Wp/Wn ratio, stack factor and placement space in `cells/sizing.toml`. The engine (`engine/`, C++17 with z3 and LEMON) sizes it and bounds its width from the diffusion graphs. At each width from the bound upward, a z3 master proposes placements of both transistor rows and a second z3 solver routes each one. A width is found, refuted or exhausted, and an exhausted width stops the build. The KLayout library `AGMAT` has one PCell, `AgmatCell`, which runs the engine and draws the shapes it returns. The LVS reference (`build/schematic/CELL.spice`) is written from the topology and the sizing, never from the layout.

The row template has its own 0.48 x 5.04 um site, `agmat12t`, so these cells do not abut the kit's sg13g2_stdcell. doc/spec.rst gives the site, rails, tracks and bands.

## Setting up and running

On a Debian 13 machine with KLayout, Magic, Netgen and ngspice on the PATH and the IHP SG13G2 kit under `$PDK_ROOT`:

```
make        # builds the engine, draws every listed cell into build/gds and writes the views
make test   # runs the engine tests, the enumerator, the Python tests and make test-kit, then the sign-off
```

`make` installs the pinned z3-solver wheel (requirements.txt) into `.venv` and builds the engine against the wheel's z3++.h and libz3. It needs the Debian packages g++, make, liblemon-dev, nlohmann-json3-dev and doctest-dev, which `.ci/run` installs. Every package that the design names is served (z3 from PyPI, LEMON, nlohmann-json and doctest from Debian), so nothing stands in for one.

The sign-off is `signoff`, a command that this project needs on the PATH and does not contain. `make test` ends with `signoff run signoff/agmat.toml` and prints `signoff/pending`, the list of items that are not built or not met yet. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the best verdict is `SIGNOFF OPEN`, and no release is cut.

Other targets: `make schematics` writes the LVS references, `make test-kit` signs off the drawings of the PDK's topologies, `make cells` draws the GDS and LEF, `make views` copies the LEF just built over the committed `views/lef`, `make test-enumerator` runs the brute-force enumerator (`build/engine/agmat-enumerate`, no solver code) up to each small cell's width, and `make bench` prints, for each cell, the lower bound, the width and how it was proved, the rlimit of placement, routing, proof and optimisation, the placements tried and refuted, and the time on one core, in all and for each step. For DFFR_X1 and the staged test cells it prints each width's outcome with its assignments and stage checks, and the rlimit of each stage and of the top level, also where the engine stops without a width.

## Drawing a cell from your own netlist

`AgmatCell` draws any topology in one call, with nothing added to `cells/sizing.toml`. The netlist holds one `.subckt`, in base units as in `cells/` or in the PDK's own format (CDL or an xschem export, with `sg13_lv_nmos` and `sg13_lv_pmos` and w, l, m and ng in SI units). doc/spec.rst, section Topologies, gives both formats. The LEF takes each port's direction from `*.PININFO` lines inside the `.subckt`, as a CDL gives them (`*.PININFO A:I B:I Y:O VDD:B VSS:B`), and without them calls a port on a drain or source an output. In KLayout with the sg13g2 technology, after `make`:

```python
import sys
sys.path.insert(0, "/path/to/agmat/pcell")
import agmat_lib  # registers the library AGMAT

layout = pya.Layout()
layout.technology_name = "sg13g2"
cell = layout.create_cell("AgmatCell", "AGMAT", {"netlist": "my_nand2.spice", "drive": 1.0, "ratio": 1.5, "stack": 1.0})
```

| parameter | meaning | default |
|---|---|---|
| netlist | the topology's file; a relative path is taken from the current folder | |
| cell_name | the `.subckt` to draw, which must be the netlist's own | the netlist's `.subckt` |
| drive, ratio, stack | drive, Wp/Wn ratio and stack factor | 1, 1.75, 1 |
| space | placement space that the width proof covers, `free` or `aligned` | `free` |
| groups | guide groups, each a string of device names | none |
| stages | stages, left to right, each a string of device names | none: the cell is solved whole |
| metal2_across | Metal1 tracks (inside a diffusion band) on which the cell's Metal2 may also run across the columns; `metal2_across` in `cells/sizing.toml` | none: Metal2 on its columns only |
| trunks | nets of a cell in stages that cross their seams on a Metal2 trunk, each a string of the net and the tracks it may take (`"CLK 1 9 10"`); `trunks` in `cells/sizing.toml`, a table such as `{CLK = [1, 9, 10]}` | none |

A netlist that can't be drawn (a second `.subckt`, an unknown device, an output with no pull-up, a net with one terminal) ends the call with a message that names the netlist and the line or net at fault, and the cell is left empty. The same call from the command line also writes the LEF and the LVS reference:

```
klayout -zz -r pcell/draw.py -rd netlist=my_nand2.spice -rd ratio=1.5 -rd out=my_nand2.gds -rd lef=my_nand2.lef -rd schematic=my_nand2.cdl
```

A cell of more than 8 transistor fingers after sizing must be given in stages of at most 8 fingers each, which are placed side by side and joined at seams; on the command line they are `-rd stages="MN1 MP1;MN2 MP2"`, and in `cells/sizing.toml` a list `stages` of device lists. The width is then proved for that staged space only, which doc/spec.rst, section Cells in stages, describes. Metal2 across the columns and trunks are `-rd metal2_across="1 2 3 7 8 9 10"` and `-rd trunks="CLK 1 9 10;cn 1 9 10"` on the command line. `make test-staged` draws the five test cells of `tests/cases/staged` in stages, one of them with a stage of 8 fingers and one with a trunk, and runs signoff's drc, lvs, lef and abutment on them.

`make test-kit` draws the PDK's own inv_1, inv_4 and nand2_1 topologies (tests/fixtures) this way at drive 1 and Wp/Wn 1.5 and runs signoff's drc, lvs, lef and abutment on them. The widths below are those that it prints.

| topology | width | PDK cell |
|---|---|---|
| KIT_INV_1 | 4 sites, 1.92 x 5.04 um | sg13g2_inv_1, 1.44 x 3.78 um |
| KIT_INV_4 | 9 sites, 4.32 x 5.04 um | sg13g2_inv_4, 2.88 x 3.78 um |
| KIT_NAND2_1 | 6 sites, 2.88 x 5.04 um | sg13g2_nand2_1, 1.92 x 3.78 um |

## The cells

| cell | function | status |
|---|---|---|
| INV_X1 | Y = !A | drawn; 4 sites (1.92 x 5.04 um) against 3 sites at 3.78 um high for sg13g2_inv_1 |
| FILL | rails, wells, pSD and ring sides | drawn; 1 site |
| NAND2_X1 | Y = !(A & B) | drawn; 6 sites (2.88 x 5.04 um) against 4 sites at 3.78 um high for sg13g2_nand2_1 |
| AOI21_X1 | Y = !((A1 & A2) \| B1) | drawn; 7 sites (3.36 x 5.04 um) against 5 sites at 3.78 um high for sg13g2_a21oi_1 |
| DFFR_X1 | Q on CLK rising, cleared while RESET_B is low | schematic and bench, 24 devices in six declared stages; not drawn yet (the top level settles no width of the staged space within its limits; doc/spec.rst, section DFFR_X1) |
| INV_X4, BUF_X2, NOR2_X1, OAI21_X1, MUX2_X1, TIE, TAP | | not drawn yet |

The widths above are those that `make bench` prints. doc/spec.rst gives how each width is proved. Liberty, Verilog, the skew benches, the reduced supply and the routed block are not built yet; signoff/pending lists each.

## Repository

| folder | contents |
|---|---|
| engine/ | the C++ engine, its rule table (engine/rules/sg13g2.json), row template and doctest tests, and the enumerator (engine/enumerator) |
| pcell/ | the KLayout library AGMAT, the draw script and the engine requests with their cache |
| cells/ | topologies and cells/sizing.toml |
| benches/ | ngspice benches that the sign-off runs, among them DFFR_X1's function at both corners from 1.2 V down to 0.45 V |
| views/lef/ | the committed LEF, generated by the engine |
| signoff/ | the sign-off configuration, its locked limits and the pending list, and kit_topologies.toml for `make test-kit` |
| doc/ | spec.rst (the specification) and design_review.rst (the design review) |
| tests/ | pytest tests, their inputs (tests/cases), files taken from the PDK (tests/fixtures) and planted faults (tests/faults) |
