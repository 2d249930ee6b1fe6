# fileadder

fileadder generates a 12-track cell library for the IHP SG13G2 process. The library holds latch-array register-file cells and Dual Mode Logic (DML) gates, and it is proved in a register-file-to-adder block. A DML gate is a static CMOS gate with one clocked transistor beside one of its networks. It runs statically at low energy while its clock is held, or with precharge and evaluate while its clock toggles.

Every cell is generated from a Python description in `fileadder/cells.py`. Magic 8.3 draws each transistor and the antenna diode with the kit's device generators, in batch, from Tcl that Python writes. KLayout's Python module then places the transistors on the template, draws the poly contacts, Metal1, Via1 and the Metal2 pins, and writes the GDS. The schematic is written from the same description, never from the layout, so LVS compares the drawing with the intent.

## Getting started

On a fresh machine of the project's kind, run these two commands from the project root:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages that the project imports, if they are missing, builds every cell's views under build/ and characterises the logic cells into the Liberty files |
| `make check` | Installs the same packages, runs the unit tests, builds the central library, checks the kit's mismatch sections, compares a fresh `doc/dynamic.md` and a fresh `doc/sizing.md` with the committed ones, runs `signoff run signoff/central.toml` and `signoff run signoff/neighbours.toml` while the core library is characterised beside them, runs `signoff run signoff/core.toml` once the central run has passed, compares a fresh `doc/neighbours.md` with the committed one and prints `signoff/pending`. When the central run does not pass, the core run does not start and the comparison fails without running |

`.ci/run` installs the system packages that these commands call and then runs `make check`.

## Tools

The project needs these tools on PATH and the kit under `$PDK_ROOT/ihp-sg13g2`:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic and the specification rows |
| `openroad` | Placement and routing of the block in `flow/` |
| `magic` (8.3) | The SG13G2 device generators, and extraction inside `signoff` |
| Python 3.11 with `klayout` | Placement, wiring, GDS and LEF |
| `ngspice` (45) | The characteriser, and the benches inside `signoff` |
| `netgen`, `klayout` | Called by `signoff` |
| `iverilog` | The tests that simulate the block's Verilog over the committed operations, in static and dynamic mode, and each DML cell's Verilog model in every input state |
| `pytest` | The unit tests, installed from PyPI by `make` where missing |
| `docutils` | The test that reads `doc/design_review.rst`, installed from PyPI by `make` where missing |

`signoff` judges what the project has built and builds nothing itself. Only its last line, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The specification's limits are in `signoff/central.limits.toml` and `signoff/core.limits.toml`, locked copies that you must never edit.

The library has two parts, each with its own sign-off configuration. The central cells of release 1 are judged by `signoff/central.toml`. The core cells of release 2 are judged by `signoff/core.toml`, which lists the central cells as well, because the core block will be built from both. The cell entries that both configurations need (`bias` and `legal`) are in `signoff/cells.toml`, which both include. The core cells' views are in the `core/` folder of each view, and their Liberty files are `lib/fileadder_core_CORNER.lib`, so that neither run compares the other part's files. Until the core block exists, the core run ends `SIGNOFF OPEN`.

## Make targets

| Target | Result |
|---|---|
| `make` | `make central`, then `make core-lib` |
| `make central` | Every central cell's GDS, schematic, LEF and Verilog, then the central Liberty files, the block's netlists and layout, and the kit neighbours' Liberty files, under build/ |
| `make core-cells` | The views of the core cells, under the `core/` folder of each view in build/ |
| `make core-lib` | After `make core-cells`, extracts the core logic cells, characterises them into `build/lib/fileadder_core_CORNER.lib` and writes their `specify` blocks. `CORE_JOBS=N` sets the number of ngspice runs at once (4 unless given), because CI runs it beside the central sign-off |
| `make cell CELL=NAME` | The GDS, schematic, LEF and Verilog of one cell. The Verilog has no `specify` block until you run `make lib` (or `make core-lib` for a core cell) |
| `make extract` | Builds the cells of both parts and extracts their logic cells, the antenna cell and the kit neighbours with `signoff extract` into build/extracted/ |
| `make lib` | Characterises the extracted central logic cells at both corners, measures the pin capacitance of the antenna cell and writes the `specify` blocks |
| `make neighbours-lib` | Extracts the kit's nearest cells with `signoff extract` and characterises them into `build/lib/neighbours_CORNER.lib` |
| `make block` | After `make lib`, the structural Verilog and the schematic of `rf4x4_cla4`, each gate at the drive that its load takes, then its placement and routing by `flow/` and its GDS, under build/block/ (`doc/block.md`). It fails on any antenna violation, and when the antenna report is missing or can't be read |
| `make sim-block` | The block's schematic in ngspice over its first six reads, in static and in dynamic mode. A development aid that CI never runs |
| `make mismatch` | Finds the kit's mismatch sections that the sampled rows of both configurations need, before any sample runs, and fails with the file and section it can't find |
| `make montecarlo` | Writes `doc/montecarlo.md` and its histograms from the last `signoff run`, installing matplotlib where it is missing |
| `make dynamic` | Writes `doc/dynamic.md`, the precharge and evaluate times and the energy per cycle of every DML cell in dynamic mode, from the extracted netlists and both libraries' Liberty files, and the wire capacitance on every output of every logic cell beside the kit neighbour's (`python3 -m fileadder.wiring` prints that table alone) |
| `make dynamic-check` | Writes the same table to `build/doc/dynamic.md` and fails where it differs from the committed one |
| `make sizing` | Writes `doc/sizing.md` and its transfer-curve plots in `doc/sizing/`: the DC sweep of each DML gate's CMOS counterpart at tt, 1.2 V and 25 C, the best width, the `_2` widths, the DML gates' own margins and the search for the `_2` precharge widths on an eight-stage chain. It fails when a drawn `_1` width is more than 5 mV short of the best margin, or when a drawn `_2` cell's beside network or precharge width differs from the study. `JOBS=N` sets the number of ngspice runs at once (4 unless given) |
| `make sizing-check` | Writes the same study to `build/doc/sizing.md` and fails where it differs from the committed one |
| `make neighbours` | Writes `doc/neighbours.md` and its delay plots in `doc/neighbours/` from both corners' Liberty files and the last central, core and neighbours runs, installing matplotlib where it is missing. The buffers and tie cells of release 2 are read from the core Liberty files, which the core run must have read. The antenna cell is compared with `sg13g2_antennanp` from the kit's Liberty files and CDL netlist |
| `make neighbours-check` | Writes the same comparison to `build/doc/neighbours.md` and fails where it differs from the committed one |
| `make test` | The unit tests, after `make extract`, because the three-state, latch, chain and neighbour-delay tests read extracted netlists |
| `make signoff` | `signoff run signoff/central.toml` |
| `make core-signoff` | `signoff run signoff/core.toml`, after `make core-lib` |
| `make views-commit` | Copies the built views into spice/, lef/, verilog/ and lib/ with their `core/` folders, and the block's `[[cell]]` entry into `signoff/rf4x4_cla4.toml`, for a commit |
| `make pictures` | Draws the layout of each logic cell into doc/cells/ with KLayout, for the datasheet |
| `make clean` | Removes build/ |

The committed views in spice/, lef/ and verilog/ are written by `fileadder.views`, and those in lib/ by `fileadder.characterise`. The `rebuilt` check of `signoff` compares each of them with its twin under build/, so you must run `make views-commit` and commit the result after any change to a cell. CI never refreshes them.

## Characterisation

`python3 -m fileadder.characterise` simulates each logic cell of the configuration in static mode, from its netlist in build/extracted, at every corner, and writes the first Liberty file that the configuration names for that corner into build/lib. With `--config signoff/core.toml` and the core cells' names it writes the core Liberty files, which come first in that configuration. With `--config signoff/neighbours.toml` it takes the kit's cells `sg13g2_nand2_1`, `sg13g2_inv_1`, `sg13g2_ebufn_2`, `sg13g2_dlhq_1`, `sg13g2_buf_1`, `sg13g2_buf_4`, `sg13g2_tiehi` and `sg13g2_tielo`, whose pins, functions, latch group and area it reads from the kit's typical Liberty file. A tie has no input, so it gets its leakage and its constant function only, with no `max_capacitance`. The kit marks `sg13g2_tiehi` as `open_drain` and `sg13g2_tielo` as `open_source`, which is the opposite of the device that drives each output, and `driver_type` is therefore not copied. Every delay, transition and energy table starts on the kit's 7 by 7 index and gets more slews and loads, up to 16 of each, where linear interpolation misses a simulation between its points (doc/datasheet.md, Table index). A table that still misses at that cap must be listed in signoff/pending, or the run fails after writing the files. Each ngspice run uses one thread and its own folder under build/characterise, and you can set the number of parallel runs with `--jobs`. A pin that the configuration pairs through `legal` switches together with its complement, and the complement gets the same tables with the opposite sense or edge.

Every logic deck runs with `chgtol=1e-16`. With the default charge tolerance, ngspice kept 12 ps steps through a 15 ps output edge during a slow input ramp. An enable run starts the three-state output at the other rail and holds it there as the `arcs` check of `signoff` does. The output floats at the operating point, a conductance to the other rail holds it from 0.43 to 1.96 ns, and the enabling edge starts half its ramp after 2 ns. With an initial condition released 0.1 ns before the edge instead, the enable of `sg13g2_ebufn_2` came out 6 % slower than `signoff` found it. A latch run starts from every internal net of the open latch writing the level to be stored, because a buffered latch such as `sg13g2_dlhq_1` does not take its stored level from an initial condition on its output.

An antenna cell has no arc. Its pin is ramped up and down once at 0.0966 ns, with the kit's `dio_tt` or `dio_ss` diode section, and each edge gives the charge over the swing, less the current that the pin's source still carries at the end of the 1.57 ns window, which is how `signoff` counts a pin's charge. The kit's `dantenna` model holds its junction near 0 V behind about 1 MOhm for microseconds after the pin rises, so the source keeps delivering about 1.2 uA, which would otherwise read as 1.5 fF. These decks run at `reltol=1e-2`, because at 1e-4 ngspice takes millions of steps through the rising edge (more than ten minutes a corner). Both tolerances gave the same charges within 0.2 %. `signoff` simulates no cell without arcs, so it does not check this figure.

A latch also gets setup and hold tables against the closing edge of its enable and a minimum pulse width of the enable. The setup and hold tables are 4 by 4 on the kit's constraint index (one row per data slew and one column per enable slew), and the pulse width has one value per enable slew. Each point is a bisection to 1 ps in at most 10 simulations, and every point of one table is searched in one ngspice session. A trial passes when every output settles within 10 % of the rail that the written level gives it, and, for a hold, when no output crosses half the swing on the way. A point that is not resolved within its 10 simulations stops the characterisation with the point and its bracket.

`python3 -m fileadder.specify` then writes the `specify` block of each Verilog model from the configuration's typical Liberty file that holds the cell: path delays at the second slew and load of the delay tables, and the latch's `$setup`, `$hold` (or `$setuphold` where a limit is negative) and `$width` at the first point of its constraint tables.

## Layout of the repository

| Folder | Contents |
|---|---|
| `fileadder/` | Rule table reader, template, device generation, layout, cell descriptions, kit cell descriptions, views and their antenna areas, characteriser, ngspice runs, Liberty reader and writer, the arithmetic of the margins bench, the layout pictures, the block generator with its precharge levels, the reference model, the block simulation, the sums bench's deck and figures, the mismatch preflight, the mismatch report, the comparison with the kit's nearest cells, the dynamic-mode table, the output wire capacitance of the extracted cells, and the check that holds the DML cells' Liberty functions and Verilog models to the DC levels of their extracted netlists |
| `rules/` | `sg13g2.toml`, every layout rule that the generators use, with its section of the SG13G2 Layout Rules |
| `spice/`, `lef/`, `verilog/`, `lib/` | Committed views, with the core cells' views in `core/` below each |
| `benches/` | ngspice decks that `signoff` runs for the specification rows |
| `flow/` | The OpenROAD script that places and routes the block, and the KLayout script that streams its GDS |
| `signoff/` | The sign-off configurations of the central cells, the core cells and the kit neighbours, their shared cell entries, the locked limits and the list of open items |
| `tests/` | Unit tests, with `cases/` for their inputs and `faults/` for planted faults |
| `doc/` | Datasheet, its layout pictures in `cells/` (written by `fileadder.picture`), the design review table, `design_review.rst`, the comparison with the kit's nearest cells, `neighbours.md` (written by `fileadder.neighbours`, with its plots in `neighbours/`), the dynamic-mode table, `dynamic.md` (written by `fileadder.dynamic`), and the sizing study, `sizing.md` (written by `fileadder.sizing`, with its plots in `sizing/`) |

## Open items

`signoff/pending` is the one list of what is not met or not built yet. Each row gives its reason. Rows under `central:` and `core:` are items that `signoff` still fails in that run. Rows under `plan:` are cells, benches, views, faults and blocks of the three releases that do not exist yet. A release is cut only when the list is empty.
