# rf4x4_cla4

`rf4x4_cla4` is the first block built from the library. It is a register file of 4 words by 4 bits, made of `fa_latch_1` bit cells, with two read ports of `fa_rbldrv_1` drivers. The two words that the ports read are the operands of a 4-bit carry look-ahead adder built from Block A and Block B of "Design of 32-bit Carry Look-Ahead adders in DML and DMPL" (sections "Block A" and "Block B"). In release 1 the adder uses `fa_dml_nand2_af_1` and `fa_dml_inv_bu_1`, each at two drives.

`python3 -m fileadder.block rf4x4_cla4` writes the structural Verilog, `build/block/rf4x4_cla4.v`, and the schematic, `build/block/rf4x4_cla4.spice`. The Verilog holds instances of library cells only and is the netlist that the flow places. The schematic is one subcircuit whose instances are the cells' own subcircuits from `spice/`, never from a layout. `make block` runs the generator, then places and routes the block with OpenROAD and streams its GDS with KLayout (see Layout below).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| WBL | input | 4 | Write data |
| WWL, WWLB | input | 4 + 4 | Write wordlines, at most one high, and their complements |
| RWLA, RWLAB | input | 4 + 4 | Read wordlines of port A, exactly one high at all times, writes included, and their complements |
| RWLB, RWLBB | input | 4 + 4 | Read wordlines of port B, exactly one high at all times, and their complements |
| CIN | input | 1 | Carry in, C0 |
| CLK, CLKB | input | 1 + 1 | DML clock for type A and type B gates, held high and low in static mode |
| S | output | 4 | Sum |
| COUT, GOUT, POUT | output | 1 + 1 + 1 | Carry out, group generate and group propagate |

## Register file

Bit `i` of word `w` is the latch `latch_w{w}_b{i}`. Its D is `WBL[i]`, and it is written while `WWL[w]` is high and `WWLB[w]` low. Its QN drives one read driver a port, `reada_w{w}_b{i}` and `readb_w{w}_b{i}`, whose Z is the port's bitline for bit `i` (`rbla{i}` or `rblb{i}`). The driver inverts, so each bitline carries the stored bit. Q is left open.

Exactly one read wordline of each port must be high at all times, writes included. A bitline with no driver on floats, and a NAND2 that reads it at mid-rail draws 2.86 uA (finding R13 in `doc/design_review.rst`). The wordline pairs must always be complements, and at most one write wordline may be high.

## Adder

Port A's bitlines carry operand a and port B's operand b. The adder computes the thesis's equations, with P as the OR of the operand bits:

```
P = a + b     G = a b     X = a xor b
C1 = G0 + P0 C0
C2 = G1 + G0 P1 + C0 P0 P1
C3 = G2 + G1 P2 + G0 P1 P2 + C0 P0 P1 P2
GOUT = G3 + G2 P3 + G1 P2 P3 + G0 P1 P2 P3
POUT = P0 P1 P2 P3
COUT = GOUT + POUT C0
S(i) = X(i) xor C(i)
```

`fileadder.block.EQUATIONS` holds Block B as these sums of products, and the netlist is built from them. A NAND2-A with its inputs joined serves as a type A inverter. An AND of two signals is an INV-B after a NAND2-A, a product of more literals is a balanced tree of these, and a sum of products is a NAND2-A tree of the terms' NANDs. Identical products are built once.

| Signal | Realisation | Output type | Gates from a bitline |
|---|---|---|---|
| !a, !b | NAND2-A with both inputs on the bitline | A | 1 |
| P | NAND2-A of !a and !b | A | 2 |
| !G | NAND2-A of a and b | A | 1 |
| G | INV-B of !G | B | 2 |
| X | INV-B of a NAND2-A of P and !G | B | 4 |
| C1 | NAND2-A of !G0 and a NAND2-A of P0 and C0 | A | 4 |
| C2, C3 | NAND2-A tree of the terms' NANDs | A | 8 |
| GOUT | NAND2-A tree of the terms' NANDs | A | 8 |
| POUT | INV-B of a NAND2-A of two ANDs | B | 6 |
| COUT | NAND2-A of !GOUT (INV-B) and a NAND2-A of POUT and C0 | A | 10 |
| S | Four NAND2-A of X and C | A | 7 (S0, S1) and 11 (S2, S3) |

The adder has 60 NAND2-A gates (54 `fa_dml_nand2_af_1` and 6 `fa_dml_nand2_af_2`) and 24 INV-B gates (23 `fa_dml_inv_bu_1` and 1 `fa_dml_inv_bu_2`), and the block adds 16 `fa_latch_1`, 32 `fa_rbldrv_1` and two `fa_antenna_1`. The longest path is 11 gates, from a bitline to S2 or S3, and one read driver lies before it.

## Drives

Every NAND2-A and INV-B is placed at `_2` where its load is at least 8 fF and at `_1` elsewhere. The load is the sum of the input capacitances of the pins that the gate drives, read from the typical Liberty file, plus 10 fF on each output port of the block, about the load of a short route to the next block. The generator decides the gates from the outputs back, so a gate's load counts the drives already chosen for the gates that it drives. `python3 -m fileadder.block rf4x4_cla4` prints every gate that takes `_2`, with its load.

In `rf4x4_cla4` the seven gates that drive ports take `_2`, and no other gate does.

| Gate | Output | Load | Cell |
|---|---|---|---|
| `nand40` | GOUT | 11.7 fF | `fa_dml_nand2_af_2` |
| `inv22` | POUT | 11.3 fF | `fa_dml_inv_bu_2` |
| `nand43` | COUT | 10.0 fF | `fa_dml_nand2_af_2` |
| `nand47`, `nand51`, `nand55`, `nand59` | S[0] to S[3] | 10.0 fF | `fa_dml_nand2_af_2` |

The largest load left at `_1` is 5.2 fF (`nand35`, which feeds three products), so the threshold lies in the gap between the block's inner nets and its ports. A change of a femtofarad in the characterised pin capacitances moves no gate. A fanout count could not make this split, because no INV-B of the block drives more than two gates while NAND2-A outputs drive up to four. GOUT and POUT also feed the COUT gates, which is why their loads exceed the port's 10 fF.

The generator stops when a row cell that `signoff/central.toml` lists, other than the taps and fill that the flow places, has no instance in the block, and names the cell. `signoff`'s `routed` check requires every row cell in the block, so a drive that no gate takes would fail it.

## Clocking

Every NAND2-A takes CLK and every INV-B takes CLKB. In static mode you hold CLK high and CLKB low, and the adder is static CMOS logic. In dynamic mode you drive CLK and CLKB as complements. While CLK is low, every type A output precharges high and every type B output low, and while CLK is high the gates evaluate.

The evaluate phase must be longer than the path's static delay. A NAND2-A fed by two NAND2-A outputs has both inputs high when CLK rises, so it discharges at once and recovers through its 0.15 um pull-up only after an input has fallen. The evaluate phase must cover that early discharge of the NAND2-A trees and their recovery, and GOUT and COUT recover last, into the port load. A slower clock edge makes this worse. The 2 ns evaluate of the `sums` bench was measured at the typical corner with no load on the outputs beyond their routed wire. At the slow corner (slow_1p08V_125C) with 10 fF on each output, a 2 ns evaluate is too short and COUT fails, so you must lengthen the evaluate phase there.

## Precharge levels

No gate may draw current while it precharges. `fileadder/levels.toml` gives each cell's output level at the end of precharge and the level that each input pin needs, and `fileadder.block` checks every net's driver against every pin that it feeds. It stops with the net's and the pin's names at the first mismatch.

| Level | Output | Pin that needs it |
|---|---|---|
| high | Type A gates | Inputs of type B gates (`fa_dml_inv_bu_1`, the NAND3-B and NAND4-B, A and B of the DMPL NAND2-B) and A of the DMPL XOR2-A |
| low | Type B gates | BN of the DMPL NAND2-B, AN and B of the DMPL XOR2-A |
| any | | Inputs of footed type A gates and of static cells |
| static | Ports, bitlines and the static cells | |

A pin that needs a high or low level takes only a gate output of that type, so ports, bitlines and latch outputs feed only footed type A gates. The unheaded INV-B therefore follows a type A gate. The release-2 cells are in the same table, so that release 2 adds cells and no rules.

## Operations and reference model

`tests/cases/rf4x4_cla4_operations.txt` holds the operations that the block is judged by, one step a line, for example `WWL=0000 WBL=0000 RWLA=0001 RWLB=0100 CIN=1`. Bit strings are written most significant bit first, and the complements are always derived. A step with a write wordline high writes WBL into that word, and a step with WWL=0000 is a read, whose S, COUT, GOUT and POUT are compared. `fileadder.reference` reads the file and refuses a step in which a read port has two wordlines high or none, or in which two write wordlines are high. It keeps the stored words and gives every read's expected outputs by integer arithmetic. `python3 -m fileadder.reference` prints them.

The operations write four words, read all 16 port pairs, rewrite the words and read again, because four words written once can't make every COUT term decide the output alone (see `doc/design_review.rst`). The 32 reads make every product term of C1, C2, C3, GOUT and COUT decide a compared output alone at least once, and they hold the longest carry chain, from CIN through all four bits to COUT.

A line `slice N` starts slice N of the `sums` bench (below), for example `slice 2`. `fileadder.reference` refuses a slice line that is not `slice` and the next number in order, a step ahead of the first slice line and a slice without steps. Otherwise it takes the steps in file order, so the slice lines change neither the expected reads nor the block's vectors. A file without slice lines is one slice.

`make sim-block` runs the deck of the `sums` bench (below) on the block's schematic at tt, 1.2 V and 25 C, over the first writes and six reads, and prints the bench's figures. Data and read wordlines change at the start of a step, and a write wordline opens 0.5 ns later and closes 1 ns before the next step, so that no latch closes while its data moves.

## Layout

`make block` places and routes the block with the OpenROAD script in `flow/` and writes `build/block/rf4x4_cla4.def`, `.odb`, `.lef` and `.gds`. Every step is deterministic, so the same sources always give the same layout.

| Step | Script | What it does |
|---|---|---|
| floorplan | `flow/floorplan.tcl` | Reads the kit's technology LEF and the library's LEF, sets the core at half utilisation on site `fa12t`, and makes the template's tracks (Metal1, Metal3 and Metal5 every 0.42 um, Metal2 and Metal4 every 0.48 um from 0.24 um) |
| taps | `flow/taps.tcl` | Places `fa_tap_1` at the start and end of every row and at the pitch that `fileadder.rules.tap_pitch` derives from LU.a and LU.b (35.52 um), which the Makefile passes in |
| power | `flow/pdn.tcl` | Metal1 rails along the rows and vertical Metal5 stripes, 1.2 um wide every 14.4 um, joined by via stacks where they cross, with the stripes as the block's VDD and VSS pins |
| place | `flow/place.tcl` | Block pins on Metal3 and Metal4 at the edges, first at random for a placement that ignores them, then beside the cells that use them for the final global and detailed placement, each antenna diode moved onto the far end of its clock net and fixed, then fill with `fa_fill_4`, `fa_fill_2` and `fa_fill_1` |
| route | `flow/route.tcl` | Global and detailed routing on Metal2 to Metal5, then `check_antennas -verbose`, which writes every gate pin's ratios against the areas in the cells' LEF to `build/block/antenna.rpt` |
| report | `flow/report.tcl` | Size, utilisation and cell counts into `build/block/report.txt` |

The pins are placed twice. Pins placed before the cells land without regard to the gates that drive them, and in that layout S[3] carried 14.0 fF of routed wire from its `fa_dml_nand2_af_2` to the die edge. In dynamic mode an S output is a NAND2-A of two type A outputs, so it discharges early in every evaluate phase and must recover through the gate's 0.15 um pull-up. With that wire the worst read's S[3] missed the end of its evaluate phase. Placed beside their cells, the pins leave S[3] with 1.9 fF and no output port above 3.7 fF (`signoff extract signoff/central.toml rf4x4_cla4`).

The taps at the row ends also keep every logic cell away from the end of its row. A cell's pSD stops at its own edge, and at a bare row end the PMOS diffusion of `fa_latch_1`, 0.135 um from that edge, would break pSD.c (0.18 um). The grid has no Metal2 or Metal3 over the cells, because their pins are on Metal2. `pdngen` draws stripes only along a layer's preferred direction, and Metal5 is horizontal in the kit's LEF, so `flow/pdn.tcl` turns Metal5 vertical while the grid is drawn and back before routing. `flow/stream.py` then reads the DEF with the kit's layer map, takes every cell from its GDS, and measures the nearest Metal2 pin of a cell to a power via landing on Metal2.

The figures below come from `make block` on the commit that placed the pins beside their cells, read from `build/block/report.txt`, the route log `build/block/flow.log` and the stream's output.

| Figure | Value |
|---|---|
| Die | 60.70 um x 60.70 um |
| Core | 55.68 um x 50.40 um, 10 rows |
| Utilisation of the core by logic cells and diodes | 0.557 |
| `fa_dml_nand2_af_1`, `fa_dml_nand2_af_2` | 54, 6 |
| `fa_dml_inv_bu_1`, `fa_dml_inv_bu_2` | 23, 1 |
| `fa_antenna_1` | 2 |
| `fa_latch_1`, `fa_rbldrv_1` | 16, 32 |
| `fa_tap_1` | 30 |
| `fa_fill_4`, `fa_fill_2`, `fa_fill_1` | 89, 29, 40 |
| Routed wire length | 2900 um (Metal2 1127 um, Metal3 1414 um, Metal4 359 um) |
| Detailed-route violations | 0 |
| Antenna violations | 0 of 1234 ratios with a limit. The worst is CIN at `nand46/A`, cumulative Metal3 area ratio 86.9 against 200, and the worst on a clock net is CLKB at `inv1/CLK`, 77.4 against 200 on Metal2 |
| Power via landings on Metal2 | 39, the nearest cell pin 1.565 um away (M2.b is 0.21 um) |
| Run time, 8 cores | 6.4 s to route, 0.1 s to place, under 0.1 s for each other step, 8 s for the flow with the stream |

![rf4x4_cla4 routed](rf4x4_cla4.png)

The picture was drawn by `python3 -m fileadder.picture --block build/block/rf4x4_cla4.gds --out doc/rf4x4_cla4.png`. Metal3 is teal, Metal4 purple and the Metal5 stripes orange.

`signoff run signoff/central.toml` judges the layout twice. Its `routed` check runs the kit's DRC deck on the block, LU.a and LU.b among its rules, and compares the block with its schematic in LVS. The block is also a `[[cell]]` of its own, with `row = false` and C-only parasitics, in `signoff/rf4x4_cla4.toml`, so that `drc`, `lvs`, `pex`, `lef` and `logic` judge it. That file is written by `python3 -m fileadder.reference --signoff` from the committed operations, because `logic` with sampled vectors would select two words at once or both wires of a pair. Each write sets its data and read selection, then opens and closes its write wordline, and each read sets both read selections and CIN. The vectors are judged once all four words are written. CLK is held high and CLKB low, so `logic` judges static mode.

## Antenna diodes

The generator places one `fa_antenna_1` on each clock net that a port drives, `antenna_clk` on CLK and `antenna_clkb` on CLKB, so that they are in the Verilog and in the schematic that LVS compares. After detailed placement, `flow/place.tcl` moves each diode onto the gate of its net that lies farthest from the net's port, lets detailed placement legalise it next to that gate, and fixes it before fill. In the run below `antenna_clk` went to `nand47` and `antenna_clkb` to `inv1`, 73.8 and 74.8 um from their ports. Each diode has 0.2304 um2 of N+ diffusion, which is more than the 0.16 um2 at which the technology LEF's limits step up.

`flow/antennas.py` reads `build/block/antenna.rpt` after routing and fails `make block` on any ratio over its limit, on a ratio whose VIOLATED flag disagrees with its figures, on a line that it can't parse, and on a missing or empty report. `repair_antennas` is not used, because a diode that it adds is missing from the schematic and finds no free site among the fill cells.

## Sums bench

The `sums` bench of `signoff/central.toml` runs the extracted block over every committed operation, first in static mode and then in dynamic mode, at the typical corner (tt, 1.2 V, 25 C). signoff runs `python3 -m fileadder.sums` as the bench's command and hands it the models and the extracted block with C-only parasitics. The command writes one deck for each slice of the operations file, starts every slice at once as its own one-thread ngspice process, compares each read with the reference model at 50 % of VDD and prints the figures of all slices together.

Each slice is simulated from power-up in its own folder under the run folder (`slice1` to `slice4`). Before its own steps, a slice writes every word that it reads before writing it itself, using the file's last write of that word ahead of the slice. Its reads therefore see the data that they see in file order, and the four slices together compare the same 32 reads, with the same expected outputs, as one run over the whole file.

| Slice | Carried writes | Own steps | Transient |
|---|---|---|---|
| 1 | none | 4 writes (5, 11, 10, 14), the rest, 8 reads with word 0 or 1 on port A | 116 ns |
| 2 | 5, 11, 10, 14 | 8 reads with word 2 or 3 on port A | 96 ns |
| 3 | none | 4 rewrites (10, 6, 5, 1), 8 reads | 96 ns |
| 4 | 10, 6, 5, 1 | 4 reads, word 1 rewritten as 9, 4 reads | 104 ns |

The operation and error counts are summed over the slices, `precharge_ua` is the largest of every slice, and `idle_na` comes from slice 1, which holds the rest. A slice whose ngspice run reports an error or exits non-zero, whose waveform file is missing or garbled, or that yields no figure fails the whole command. The message names the slice, and no figure is printed.

The command replaces each of the two antenna diodes in the extracted netlist by a capacitor of its zero-bias junction capacitance, 0.251 fF, computed from the kit's `darea` and `dperim` cards. In ngspice the kit's `dantenna` model takes femtosecond steps after every edge on its cathode. Alone on a 250 MHz clock at `reltol=5e-3` it needed 490 000 time points for 40 ns, and the whole bench with both diodes was stopped unfinished after 22 minutes at `reltol=1e-3` and reached signoff's 30-minute time-out at 5e-3. The steps come from the `darea` card's transit time together with its soft breakdown, because a copy of the card without either runs normally. The diode's current flows from the clock source into VSS and not from VDD, so the bench's current figures do not include it, and its junction is the only load that it puts on CLK or CLKB.

| Phase | Length | What happens |
|---|---|---|
| Static step | 4 ns | Data, read wordlines and CIN change at the start. A write wordline opens 0.5 ns later and closes 1 ns before the step ends. A read is compared 0.1 ns before the step ends |
| Rest | 20 ns | In slice 1 only, after its four writes, every input held, one read wordline of each port high. The supply current is averaged over the last 5 ns |
| Dynamic precharge | 2 ns | CLK low and CLKB high, while data and read wordlines change. The supply current is read 0.1 ns before it ends. A write keeps the clocks in precharge for its whole step |
| Dynamic evaluate | 2 ns | CLK high and CLKB low. The read is compared 0.1 ns before it ends |

The phase lengths come from a simulation of the schematic over the first six reads, with the same phases, where the last output crossed 50 % 0.66 ns after a static step began and 0.50 ns after CLK rose. For those six reads the bench gives each phase three to four times that. The 2 ns phases were measured at the typical corner, with ideal 50 ps sources and no load on the outputs beyond their routed wire. At the slow corner with 10 fF on each output, a 2 ns evaluate is too short and COUT fails (see Clocking).

| Figure | Value | Limit |
|---|---|---|
| `static_operations`, `static_errors` | 32, 0 | at least 32, at most 0 |
| `dynamic_operations`, `dynamic_errors` | 32, 0 | at least 32, at most 0 |
| `precharge_ua` | 0.437 uA (the fifth read, in slice 1) | at most 2 uA |
| `idle_na` | 14.9 nA | at most 100 nA |

These figures come from `signoff sim signoff/central.toml sums` with the four slices, on the block with the redrawn second drives and the pins beside their cells. `signoff sim` took 7.0 minutes while other runs shared the 8 cores, and its slowest slice, slice 1, took 6.9 minutes. Before the slices, the same command ran the whole file in one ngspice thread over a 348 ns transient. That run took 16.2 minutes, also with the cores shared, and gave the same counts, 14.9 nA and 0.444 uA at the same fifth read, as did `signoff run signoff/central.toml` then. The precharge currents differ slightly, because every slice starts from power-up and brings its own history into each precharge. The single run's deck on the same extraction with the two diodes left out gave the same figures to five digits, and at `reltol=5e-3` the same counts and currents within 0.2 %. The deck uses the looser tolerances of signoff's own logic runs (`reltol=1e-3`, `abstol=4e-10`, gear integration), because with ngspice's defaults the extracted block stopped at 130 ns with a time step too small.

The first read was compared with a second simulation. `python3 -m fileadder.blocksim --reads 1` runs the schematic over the first four writes and that read. It runs the bench's own deck with the schematic in place of the extraction. Before the second drives were redrawn, it gave the reference's outputs in both modes, as the extracted block did, and a supply current of 0.062 uA at the end of that read's precharge against 0.077 uA on the extracted block in the single run. In the sliced run, where slice 1 holds only eight static reads ahead of its dynamic steps, the extracted block draws 0.061 uA there. A hand estimate from the cells' leakage in the typical Liberty file (54 NAND2 `_1` at 7.96 pW, 6 NAND2 `_2` at 70.2 pW, 23 inverters `_1` at 19.4 pW, one `_2` at 37.6 pW, 16 latches at 38.4 pW and 32 read drivers at 40.4 pW, 3.24 nW in all) gives 2.7 nA. The current at the end of a 2 ns precharge is 23 times that on the schematic and 23 to 162 times on the extraction in the sliced run, so it is not leakage. The block's nodes are still settling then, and even 20 ns into the rest the supply current falls from 34.3 nA (after 2 ns) to 13.9 nA. `signoff/pending` lists the missed factor of 2.
