# Review table

Each finding of the plan's design review is listed with the test or run that shows its fix holds. A finding marked open names the part of the plan that will close it. Open findings also stand in `signoff/pending`.

## Design review of the plan

| Finding | Subject | Covered by |
|---|---|---|
| R1 | Healthy cells fail the precharge rows | Open. The `precharge` bench prints nA, positive, and is tried on the clean cells at both corners before the footer fault is added (characteriser issue). |
| R2 | The footer fault never reaches the simulated netlist | Open. `make cell CELL=NAME` exists and rebuilds one cell's views under build/. The fault `nand2_af_no_footer` with `build = "make cell CELL=fa_dml_nand2_af_1"` comes with the `precharge` bench. |
| R3 | `[[rebuilt]]` compared views with themselves | Every view is written under build/ by `make`, and `make views-commit` alone refreshes spice/, lef/ and verilog/. `signoff/central.toml` has one `[[rebuilt]]` entry per folder. The fault `stale_lef` (`tests/faults/stale_lef.patch`) plants a stale committed LEF in a copy, and `signoff run signoff/central.toml` must see `rebuilt:lef/fa_tap_1.lef` fail. |
| R4 | Metal2 power straps short the Metal2 pins | Open for the grid, which comes with the flow in flow/. The pin end clearance is part of the template: `fileadder.template.build` stops unless the pins end at least one Metal2 space (M2.b) from the rail, and `tests/test_template.py` checks every pin on its track. |
| R5 | Magic's default device parameters draw Via1, Metal2 and poly contacts | `tests/test_devices.py` generates devices with Magic and finds no Via1, no Metal2 and no Cont on GatPoly in them, and checks that every generator call passes the whole parameter set. `fileadder.layout.Device` also refuses a device that holds Via1 or Metal2. |
| R6 | Complementary wordline pairs were not declared | Open. `legal` on `fa_rbldrv_1` and `fa_latch_1`, and the characteriser test of both wires moving together, come with those cells. |
| R7 | The block as a cell goes through `logic` with impossible vectors | Open. The block's `[[cell]]` entry with its own `vectors` and the static-mode `bias` comes with `rf4x4_cla4`. |
| R8 | Block simulations blow the CI budget | Open for the `sums` bench and the energy study. The CI minutes of each landing are recorded in the closing note of its issue. |
| R9 | Characterisation counts were too large | Open. The 4 by 4 constraint tables and the bracketed bisection come with the latch issue. |
| R10 | The central cells had no Monte Carlo rows | The sampled rows are in `signoff/central.limits.toml` and stand in `signoff/pending` until the `margins` and `precharge` benches and the mismatch preflight exist. |
| R11 | Block-level precharge contention was checked nowhere | Open. The generator's typing rules and their tests, and the `sums_precharge_current` row, come with `rf4x4_cla4`. |

## Second review of the plan

The four cases below were raised by reading the plan. None of the blocks or cells they touch is built yet, so no case could be simulated in its own setting. Each case holds for the plan as written, and its rule is now part of the description of the part it touches. Each stands in `signoff/pending` under the key given.

| Case | What fails | Rule adopted | Pending key |
|---|---|---|---|
| 1 | Both DMPL gates fight their precharge device when their inputs come only from type A gates. A high BN passes to the NAND2-B output while the NMOS precharges it low. An unfooted XOR2-A whose operands are both low pulls down while its PMOS precharges high. | Each input pin has a required precharge level (NAND2-B: A and B high, BN low. XOR2-A: A high, AN and B low). The block generator checks every driver against it and refuses static drivers. See `docs/datasheet.md`. | `plan:review:dmpl_precharge_levels` |
| 2 | With every read wordline of a port low, no driver holds the bitline. A bitline that leaks to mid-rail makes its NAND2 readers conduct in static mode, and no row measures that state. | Exactly one read wordline per port is high at all times, writes included, or each bitline gets a keeper. A bench holds the static supply current of that state. | `plan:review:read_bitline_float` |
| 3 | `fa_wwldrv_1` read as a transparent-high latch keeps WWL high after EN falls, so the next write's data reaches the old word. | D is captured while EN is low and held while EN is high. WWL is the held D and EN, and WWLB is its complement. See `docs/datasheet.md`. | `plan:review:wwldrv_function` |
| 4 | With four words written once, some COUT product term can never decide the output alone. The four terms after G3 each need a pair of words that differ in bit 3, one of them with bit 2 equal and three with bit 2 different. Four words split two and two by bit 3 give four such pairs, of which an even number differ in bit 2. A split of one and three gives only three pairs. | The `sums` operations rewrite words between groups of reads, so that every product term of every carry alone decides a compared output at least once in both modes. GOUT and POUT are compared too. | `plan:review:cout_terms` |

The reader's side of case 2 was simulated. `tests/cases/bitline_midrail.sp` sweeps input A of the extracted `fa_dml_nand2_af_1` (from `signoff extract signoff/central.toml fa_dml_nand2_af_1`) with B and CLK held at 1.2 V, tt, 25 C. Run from the project root with `ngspice -b tests/cases/bitline_midrail.sp`, it gave a supply current of 2.86 uA at A = 0.59 V, against 3.7 pA at A = 0 V and 5.7 pA at A = 1.2 V. A bitline that leaks to mid-rail therefore costs close to a million times the gate's leakage for as long as it floats.
