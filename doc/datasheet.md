# fileadder datasheet

Every fileadder cell is drawn on the `fa12t` template: 5.04 um high (12 Metal1 tracks of 0.42 um), on a site 0.48 um wide. The template is taller than the kit's 3.78 um cells, so it does not abut `sg13g2_stdcell`. Rows alternate in orientation and share their rails and NWell.

## Template

| Item | Value |
|---|---|
| Site | `fa12t`, 0.48 um by 5.04 um, CLASS CORE, SYMMETRY Y |
| Rails | VSS at y = 0 and VDD at y = 5.04, Metal1, 0.44 um wide and centred on the edge |
| NWell | From y = 2.52 um to 5.175 um, 0.24 um past each side of the cell |
| pSD | From y = 2.52 um to 4.605 um, over the whole width |
| Pins | Metal2, 0.2 um wide, on x = 0.24 + 0.48 k. A pin with one Via1 reaches 0.42 um past it each way. A pin whose vias lie two horizontal tracks (0.84 um) or more apart ends 0.145 um past them, because its span already crosses two Metal3 tracks |
| Devices | `sg13_lv_pmos` above y = 2.52 um, `sg13_lv_nmos` below, L = 0.13 um |
| Ties | Only in `fa_tap_1`, inside the cell under each rail |

Logic cells have no well or substrate ties. You must place `fa_tap_1` along every row. Rules LU.a and LU.b (SG13G2 Layout Rules, section 7.2.2) allow 20 um from any diffusion to its tie. `fileadder.rules.tap_pitch` derives the tap pitch from these rules in `rules/sg13g2.toml`, counting the full half height of the cell as the distance across the row. For the 0.64 um wide tie of `fa_tap_1`, `python3 -c 'from fileadder import rules; print(rules.tap_pitch(rules.load(), 0.48, 0.64, 2.52))'` gives 35.52 um (74 sites) between tap origins.

The ties lie wholly inside the tap cell, 0.105 um from its top and bottom edges. A tap in the row across the rail can then sit at any offset without its diffusion or contacts merging with these. The pSD over the substrate tie reaches 0.435 um past the VSS edge, as far as it reaches into the cell. Two taps across the VSS rail therefore overlap or abut along a whole edge, and never meet corner to corner, which pSD.a and pSD.b refuse.

## Placement

Every row must start and end with `fa_tap_1`, in any flow that places these cells. A cell's pSD stops at its own edge, so a logic cell at a bare row end leaves its PMOS diffusion with less pSD around it than pSD.c (0.18 um) asks. Between two cells the neighbour's pSD carries on. The tap holds no PMOS diffusion, and its substrate tie is 0.16 um from the side edges, past the 0.03 um of pSD.c1. The nearest such diffusion is in `fa_latch_1`, 0.135 um from both of its side edges (`tests/test_template.py` measures every logic cell). `flow/taps.tcl` places the row-end taps together with the taps at the LU pitch.

## Cells

The sizes below were read from `build/signoff/central/report.json` (`CELL.area_um2`), written by `signoff run signoff/central.toml` on the layouts that `make` builds. The kit figures are the areas in `sg13g2_stdcell_typ_1p20V_25C.lib`.

| Cell | Function | Sites | Size (um) | Area (um2) | Nearest kit cell | Kit area (um2) |
|---|---|---|---|---|---|---|
| `fa_dml_nand2_af_1` | Y = !(A & B), CLK tied high | 5 | 2.40 x 5.04 | 12.096 | `sg13g2_nand2_1` | 7.26 |
| `fa_dml_inv_bu_1` | Y = !A, CLK tied low | 4 | 1.92 x 5.04 | 9.677 | `sg13g2_inv_1` | 5.44 |
| `fa_dml_nand2_af_2` | Y = !(A & B), CLK tied high | 6 | 2.88 x 5.04 | 14.515 | `sg13g2_nand2_1` | 7.26 |
| `fa_dml_inv_bu_2` | Y = !A, CLK tied low | 4 | 1.92 x 5.04 | 9.677 | `sg13g2_inv_1` | 5.44 |
| `fa_rbldrv_1` | Z = !A while RWL is high and RWLB low, else off | 4 | 1.92 x 5.04 | 9.677 | `sg13g2_ebufn_2` | 18.14 |
| `fa_latch_1` | Q follows D while WWL is high, QN = !Q | 7 | 3.36 x 5.04 | 16.934 | `sg13g2_dlhq_1` | 30.84 |
| `fa_tap_1` | NWell to VDD, substrate to VSS | 2 | 0.96 x 5.04 | 4.838 | | |
| `fa_antenna_1` | Antenna diode from A to VSS | 2 | 0.96 x 5.04 | 4.838 | `sg13g2_antennanp` | 5.44 |
| `fa_fill_1` | Fill | 1 | 0.48 x 5.04 | 2.419 | | |
| `fa_fill_2` | Fill | 2 | 0.96 x 5.04 | 4.838 | | |
| `fa_fill_4` | Fill | 4 | 1.92 x 5.04 | 9.677 | | |

Both gates meet their width aims: at most 5 sites for the NAND2, the width of `sg13g2_nand3_1` for the same number of gates, and at most 4 sites for the inverter. Their areas are larger than the kit's because the template is 1.33 times taller and because each gate has one more transistor than its CMOS neighbour. The column pitch is 0.57 um, set by the kit's minimum-width devices, whose diffusion is widened at each contact. In the `_2` gates the pitch is 0.57 um as well, because two neighbouring devices in a row differ in width. The wider device's diffusion then reaches past the narrower device's poly end, which must stay 0.07 um (Gat.d) from it. The `_2` NAND2 has a fourth column for the second finger of its precharge device and takes 6 sites. The `_2` inverter keeps 4 sites.

The wire on an output is the sum of every capacitor that `signoff extract` puts on its net, coupling to other nets included. The kit neighbour's wire is taken on the pin of the same name from its own layout, extracted the same way. The table was printed by `python3 -m fileadder.wiring` after `make extract`, and `make dynamic` writes it into `doc/dynamic.md`.

| Cell | Output | Wire (fF) | Kit neighbour | Kit wire (fF) |
|---|---|---|---|---|
| `fa_dml_nand2_af_1` | Y | 0.83 | `sg13g2_nand2_1` | 0.80 |
| `fa_dml_inv_bu_1` | Y | 0.73 | `sg13g2_inv_1` | 0.47 |
| `fa_dml_nand2_af_2` | Y | 0.92 | `sg13g2_nand2_1` | 0.80 |
| `fa_dml_inv_bu_2` | Y | 0.79 | `sg13g2_inv_1` | 0.47 |
| `fa_rbldrv_1` | Z | 0.92 | `sg13g2_ebufn_2` | 0.51 |
| `fa_latch_1` | Q | 1.99 | `sg13g2_dlhq_1` | 0.61 |
| `fa_latch_1` | QN | 1.02 | `sg13g2_dlhq_1` | - |
| `fa_buf_1` | X | 0.39 | `sg13g2_buf_1` | 0.53 |
| `fa_buf_4` | X | 0.59 | `sg13g2_buf_4` | 1.35 |
| `fa_tiehi_1` | L_HI | 0.49 | `sg13g2_tiehi` | 0.14 |
| `fa_tielo_1` | L_LO | 0.50 | `sg13g2_tielo` | 0.24 |

`sg13g2_dlhq_1` has no QN. Note that coupling is a large part of these figures. On Y of `fa_dml_nand2_af_1`, 0.35 fF is to A, B, CLK and the stack nodes, and Y's Metal1 runs 0.18 um from the Metal1 of A and B over 1.1 um. The remaining 0.48 fF, to VDD and VSS, is within 10 % of the 0.44 fF that the technology LEF's area and edge capacitances give for the traced Metal1 and Metal2 of Y. Against the whole 0.83 fF the LEF figure is 47 % short, because the LEF holds no coupling between neighbouring wires. `tests/test_wiring.py` holds both comparisons, and the second is listed in `signoff/pending` as `plan:check:wire_hand_calculation`.

## DML gates

In static mode CLK is held: high for the type A NAND2 and low for the type B inverter. The gates then work as a NAND2 and an inverter.

| Cell | Device | Gate | Width (um) |
|---|---|---|---|
| `fa_dml_nand2_af_1` | Pull-up PMOS, in parallel | A, B | 0.15 |
| | Precharge PMOS | CLK | 0.15 |
| | Pull-down NMOS, in series | A, B | 0.18 |
| | Footer NMOS, next to VSS | CLK | 0.18 |
| `fa_dml_inv_bu_1` | Pull-up PMOS | A | 0.43 |
| | Pull-down NMOS | A | 0.15 |
| | Precharge NMOS, in parallel | CLK | 0.15 |

The network that holds the precharge device is at the kit's minimum width (Act.a, 0.15 um). The opposite network was sized by a DC sweep of the schematic's static transfer curve at 1.2 V, tt, 25 C, with CLK held. The width chosen is the smallest within 2 mV of the largest smallest noise margin. That sweep was run while the cells were designed and is not in the repository. The sizing study of release 2 (`plan:study:sizing` in `signoff/pending`) will record it, and the `margins` bench will measure the noise margins after extraction.

## Second drive

`fa_dml_nand2_af_2` and `fa_dml_inv_bu_2` have the same function and pins as the `_1` gates. They are meant for dynamic-mode paths and large loads. The opposite network is the sizing study's CMOS gate scaled by one factor per function, so that it reaches the width of the kit's `_1` cell (0.74 um NMOS in `sg13g2_nand2_1`), capped at 0.90 um, the widest single finger of the template. The network beside the precharge device stays at 0.15 um, as the thesis sizes every device beside the precharge device. The footer is as wide as the stack it is in series with.

| Cell | Device | Gate | Width (um) |
|---|---|---|---|
| `fa_dml_nand2_af_2` | Pull-up PMOS, in parallel | A, B | 0.15 |
| | Precharge PMOS, two fingers | CLK | 2 x 0.60 |
| | Pull-down NMOS, in series | A, B | 0.74 |
| | Footer NMOS, next to VSS | CLK | 0.74 |
| `fa_dml_inv_bu_2` | Pull-up PMOS | A | 0.90 |
| | Pull-down NMOS | A | 0.15 |
| | Precharge NMOS, in parallel | CLK | 0.45 |

Each precharge device has the width that gives the shortest cycle, one precharge plus eight evaluations, of a chain of eight `_2` stages at the typical corner. `make sizing` searches both widths together on a 0.15 um grid up to two fingers of 0.90 um (`doc/sizing.md`). A device wider than one finger is drawn as two equal fingers side by side, on one gate that is contacted once. The two precharge fingers of the NAND2 share one drain contact on Y, and the first shares its VDD contact with the pull-up of B.

The table gives the precharge and evaluate times of one gate at the typical corner, from `make dynamic` (`doc/dynamic.md`).

| Cell, typ_1p20V_25C | Load (pF) | Precharge (ns) | Evaluate from CLK (ns) |
|---|---|---|---|
| `fa_dml_nand2_af_2` | 0.001 | 0.072 | 0.067 |
| | 0.00911 (fanout of 4) | 0.122 | 0.118 |
| | 0.0234 | 0.207 | 0.204 |
| `fa_dml_inv_bu_2` | 0.001 | 0.057 | 0.046 |
| | 0.00924 (fanout of 4) | 0.106 | 0.085 |
| | 0.0234 | 0.181 | 0.134 |

In the chain bench (`signoff sim signoff/central.toml chain`, extracted cells, tt, 1.2 V, 25 C) the `_2` chain evaluates in 40.4 ps a stage and precharges in 83.1 ps, a cycle of eight stages of 406.0 ps. The kit's chain of `sg13g2_nand2_1` and `sg13g2_inv_1` takes 298.7 ps for the same eight stages, so the `_2` cycle is 1.36 times the kit's.

The Liberty files give each DML gate a `cell_footprint` of its own drive (`dml_nand2_af_1`, `dml_nand2_af_2`, `dml_inv_bu_1`, `dml_inv_bu_2`). In static mode a `_2` gate is no faster than its `_1` on the edge driven by the minimum-width network, so a static resizer must never swap one drive for the other. You choose the drive for a whole block, by the mode it runs in most.

The table compares both drives with the kit neighbour for the arc from A to Y, at an input slew of 0.0966 ns and a load of 0.0234 pF. The figures were read from both fileadder Liberty files and the kit's `sg13g2_stdcell_typ_1p20V_25C.lib` and `sg13g2_stdcell_slow_1p08V_125C.lib`. The capacitance is that of A at the typical corner.

| Cell | Area (um2) | Capacitance of A (fF) | typ rise / fall (ns) | slow rise / fall (ns) |
|---|---|---|---|---|
| `fa_dml_nand2_af_1` | 12.096 | 1.29 | 0.383 / 0.538 | 0.666 / 0.933 |
| `fa_dml_nand2_af_2` | 14.515 | 2.28 | 0.404 / 0.195 | 0.704 / 0.302 |
| `sg13g2_nand2_1` | 7.258 | 2.89 | 0.130 / 0.166 | 0.175 / 0.241 |
| `fa_dml_inv_bu_1` | 9.677 | 1.72 | 0.224 / 0.237 | 0.333 / 0.370 |
| `fa_dml_inv_bu_2` | 9.677 | 2.31 | 0.133 / 0.244 | 0.186 / 0.381 |
| `sg13g2_inv_1` | 5.443 | 2.87 | 0.127 / 0.118 | 0.172 / 0.162 |

The `_2` gates are faster than the `_1` only on the edge that their opposite network drives, the NAND2's fall and the inverter's rise. The other edge goes through the same 0.15 um devices as in the `_1` gate, with more drain capacitance on the output, so it is a little slower. The `_2` NAND2 keeps the three-device stack and stays slower than `sg13g2_nand2_1` on its fall.

| Figure | typ_1p20V_25C | slow_1p08V_125C | Limit |
|---|---|---|---|
| Noise margin of `fa_dml_nand2_af_2` (`nand2_af_2_nm_v`) | 0.453 V | 0.397 V | at least 0.1 V |
| Noise margin of `fa_dml_inv_bu_2` (`inv_bu_2_nm_v`) | 0.482 V | 0.427 V | at least 0.1 V |

The margins come from `benches/margins.sp` on the extracted cells, with CLK held as in static mode. The rows `noise_nand2_af_2` and `noise_inv_bu_2` in `signoff/central.toml` carry the same limits as the `_1` rows.

## Read-bitline driver

`fa_rbldrv_1` drives one read bitline of the register file. It is a clocked inverter with the enable devices next to Z. The row driver supplies both polarities of the read wordline, so the cell has no inverter of its own.

| Device | Gate | Width (um) |
|---|---|---|
| Pull-up PMOS, next to VDD | A | 0.90 |
| Enable PMOS, next to Z | RWLB | 0.90 |
| Pull-down NMOS, next to VSS | A | 0.60 |
| Enable NMOS, next to Z | RWL | 0.60 |

The widths are the widest single finger that the template holds, in the ratio of the kit's inverters. The enable devices share a gate column whose poly is split. The N gate is contacted in the lower gate row. The P gate is contacted in the upper row, 0.36 um towards the cell edge, because the two pads face each other 0.17 um apart, closer than Gat.b. The cell is 4 sites wide, one site per pin, and its area is 0.53 of `sg13g2_ebufn_2`.

| Pin | Direction | Function |
|---|---|---|
| A | Input | Data, from the bit cell |
| RWL | Input | Read wordline, high to drive |
| RWLB | Input | Complement of RWL |
| Z | Three-state output | !A while RWL is high and RWLB low, off otherwise |

RWL and RWLB must always be complements. With both high, or both low, Z is driven for one value of A and floats for the other. The configuration declares the pair to `signoff` as `legal = "RWL ^ RWLB"`, and the characteriser switches both wires together, with the same ramp in opposite senses. The Verilog model and the Liberty `three_state` attribute both turn Z off unless RWL is high and RWLB low.

Only one driver of a bitline may be on at a time, and exactly one must be on, because a floating bitline at mid-rail makes its NAND2 readers conduct (finding R13 in `doc/design_review.rst`).

## Latch bit cell

`fa_latch_1` stores one bit of the register file. Q is the storage node. While WWL is high, a transmission gate writes D onto Q and the feedback inverter is off. While WWL is low, the transmission gate is off and a clocked inverter from QN holds Q. QN is Q through an inverter and is the output that the read drivers take. The row driver supplies both wordline polarities, so the cell has no inverter for them.

![fa_latch_1 layout](cells/fa_latch_1.png)

| Pin | Direction | Function |
|---|---|---|
| D | Input | Write data, on the diffusion of the transmission gate |
| WWL | Input | Write wordline, high to write |
| WWLB | Input | Complement of WWL |
| Q | Output | Stored bit, the storage node itself |
| QN | Output | Complement of the stored bit, through an inverter |

| Device | Gate | Width (um) |
|---|---|---|
| Transmission gate PMOS, D to Q | WWLB | 0.45 |
| Transmission gate NMOS, D to Q | WWL | 0.30 |
| Feedback PMOS, clock next to Q | WWL | 0.15 |
| Feedback PMOS, next to VDD | QN | 0.15 |
| Feedback NMOS, clock next to Q | WWLB | 0.15 |
| Feedback NMOS, next to VSS | QN | 0.15 |
| Output PMOS, QN to VDD | Q | 0.45 |
| Output NMOS, QN to VSS | Q | 0.30 |

The feedback is switched off while the latch is open, so a write never fights the storage loop and the transmission gate can stay small. The feedback inverter holds only the storage node and is at the kit's minimum width.

From left to right the cell holds the QN inverter, the feedback inverter and the transmission gate. A diffusion break lies between the feedback clock column and the transmission gate. Both columns carry split poly, and WWL and WWLB cross between them: the P gate of one and the N gate of the other are WWLB. One poly bridge joins the two WWLB gates through the break, and WWLB has its single contact on that bridge. The two WWL gates are contacted apart and joined by the WWL pin.

Q has no buffer, so a load on Q is a load on the storage node. While the latch is open, D drives that load through the transmission gate, and D's capacitance in the Liberty files (6.4 fF) includes 1 fF on Q. Connect the read path to QN and keep Q short, or leave it open. The Liberty tables give Q and QN the same load in every run, as `signoff` does when it checks them, so a QN arc with Q left open is faster than its table.

WWL and WWLB must always be complements. With both high, the transmission gate writes through its NMOS only while the feedback PMOS fights it, and with both low the feedback NMOS does. The configuration declares the pair to `signoff` as `legal = "WWL ^ WWLB"`, and the characteriser switches both wires together.

The cell is 7 sites wide, 0.55 of the area of `sg13g2_dlhq_1`. Its width is set by the diffusion break. Five gate columns at the template's pitch of 0.57 um need 3.30 um with their diffusion ends, and the break is needed because the two split columns must not face each other, since their gates cross. Without the break the two WWLB gates would need contacts in both pad rows of neighbouring columns, which the template's rows can't hold. The pins take five of the seven Metal2 tracks.

| Figure | typ_1p20V_25C | slow_1p08V_125C | Limit |
|---|---|---|---|
| Write margin (`latch_write_v`) | 0.565 V | 0.465 V | at least 0.1 V |
| Read margin (`latch_read_v`), QN driving `fa_rbldrv_1` | 0.472 V | 0.432 V | at least 0.1 V |
| Write margin, worst of 200 mismatch samples | 0.527 V | | at least 0.1 V |
| Read margin, worst of 200 mismatch samples | 0.435 V | | at least 0.1 V |

These figures come from `benches/margins.sp` in `signoff run signoff/central.toml` on the extracted cells. The read margin is the side of the largest square in the smaller lobe of the storage loop's butterfly, with WWL low and the read driver on. The write margin is the distance from its rail of the weakest D level that still leaves the opposite value written 1 ns after WWL falls, the smaller of the two directions, found by bisection to 1 mV.

The table below compares the latch with `sg13g2_dlhq_1` at the typical corner, at an input slew of 0.0966 ns and a load of 0.0234 pF for the delays. Setup, hold and pulse width are the first entries of the constraint tables (both slews 0.0186 ns). The figures were read from `lib/fileadder_typ_1p20V_25C.lib` and the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`. The kit cell's enable pin is GATE.

| Figure | `fa_latch_1` | `sg13g2_dlhq_1` |
|---|---|---|
| Area (um2) | 16.93 | 30.84 |
| D to Q rise / fall (ns) | 0.145 / 0.137 | 0.277 / 0.246 |
| WWL (GATE) to Q rise / fall (ns) | 0.176 / 0.164 | 0.251 / 0.252 |
| Q rise / fall transition from D (ns) | 0.259 / 0.202 | 0.103 / 0.078 |
| Setup of D rising / falling (ns) | 0.061 / 0.043 | 0.103 / 0.046 |
| Hold of D rising / falling (ns) | -0.036 / -0.028 | -0.095 / -0.037 |
| Minimum WWL (GATE) pulse (ns) | 0.067 | 0.080 |
| D capacitance (fF) | 6.44 | 2.28 |
| WWL (GATE) capacitance (fF) | 2.54 | 2.28 |
| Leakage (pW) | 38.4 | 369 |

The latch is faster to Q than the kit cell at this load because Q is its storage node, with no output stage, but Q's edges are slower, because Q is driven through the transmission gate. The setup and hold tables at large slews, and the `specify` checks written from them, are in the Liberty files and the Verilog model.

## Antenna diode

`fa_antenna_1` gives a routed net a discharge path during manufacture. It holds one N+ diffusion diode to the substrate (the kit's `dantenna`), whose cathode is pin A, and a substrate tie under VSS. The block generator places it on a net, so it is never used for logic. Its Liberty cell is `dont_use` and `dont_touch`, like the tap's, and its LEF class is `CORE ANTENNACELL`.

| Pin | Direction | Function |
|---|---|---|
| A | Input | Cathode of the diode, a Metal2 pin on the track at x = 0.24 um |
| VSS | Ground | Anode, through the substrate tie under the rail |
| VDD | Power | Rail only |

The diode was drawn by Magic's `sg13g2::dantenna` generator, in the same batch run as the transistors, with w = l = 0.48 um and its end contacts, Via1 and ports switched off. The layout keeps the marked diffusion, its contact and its Metal1, and drops the bare P+ ring that the generator always draws around the diode. Metal1 covers the contact by at least 0.05 um on every side (M1.c1). 0.48 um is the smallest side that the kit's `dantenna` PCell accepts, and the resulting 0.2304 um2 is above the 0.16 um2 at which the technology LEF's cumulative diffusion limit steps from 200 to 3200.

The cell is two sites wide, one third narrower than `sg13g2_antennanp` (1.44 um). One site can't hold the diode, because its contact needs 0.30 um of Activ and only 0.27 um is left between the 0.105 um clearances at the cell edges. The substrate is tied inside the cell because it is the diode's anode, which LVS must find on VSS.

| Figure | Value | Run |
|---|---|---|
| Size | 0.96 x 5.04 um, 4.838 um2 | `signoff run signoff/central.toml --only drc,abutment,lvs,pex,lef,original` (`fa_antenna_1.area_um2`) |
| Diode | w = l = 0.48 um, 0.2304 um2, perimeter 1.92 um | `ANTENNADIFFAREA` of A in `lef/fa_antenna_1.lef`, traced from the GDS by `make cells` |
| Capacitance of A, typ_1p20V_25C | 0.147 fF (rise 0.137, fall 0.158) | `make lib` |
| Capacitance of A, slow_1p08V_125C | 0.156 fF (rise 0.140, fall 0.171) | `make lib` |

The capacitance is the charge over the swing of each edge of a 0.0966 ns ramp on A, less the current that the source still carries at the end of the 1.57 ns window. Note that it is lower than a hand estimate of 0.40 fF, which is 0.19 fF of wiring on A in the extracted netlist plus 0.22 fF of junction from the `dantenna` model's own `cj0`, `m` and `vj`. In ngspice the model keeps its junction near 0 V for microseconds after A rises, behind its series resistance of about 1 MOhm, so the junction does not charge within the window and the source carries about 1.2 uA instead. The figure is therefore mostly the wiring. `signoff` simulates no cell without arcs, so it does not check this figure, and the difference is listed in `signoff/pending` as `plan:check:antenna_pin_capacitance`.

## Antenna areas

Every signal pin in the LEF carries the antenna areas that OpenROAD needs to check and repair antennas in a routed block. `fileadder.antenna` measures them on the cell's GDS while the LEF is written. It traces each net from its pin label through Metal2, Via1, Metal1 and the contacts, and takes GatPoly over Activ as the net's gate area and Activ outside the gates as its diffusion area. An input gives `ANTENNAGATEAREA` under `ANTENNAMODEL OXIDE1`, and an output gives `ANTENNADIFFAREA`, both on the pin's layer, Metal2. The same tracing gives the kit's LEF figures for `sg13g2_nand2_1`, `sg13g2_ebufn_2` and `sg13g2_dlhq_1`.

| Cell | Pin | Direction | Gate area (um2) | Diffusion area (um2) |
|---|---|---|---|---|
| `fa_dml_nand2_af_1` | A, B, CLK | Input | 0.0429 each | |
| | Y | Output | | 0.3141 |
| `fa_dml_inv_bu_1` | A | Input | 0.0754 | |
| | CLK | Input | 0.0195 | |
| | Y | Output | | 0.2572 |
| `fa_rbldrv_1` | A | Input | 0.195 | |
| | RWL | Input | 0.078 | |
| | RWLB | Input | 0.117 | |
| | Z | Output | | 0.51 |
| `fa_latch_1` | D | Input | | 0.255 |
| | WWL | Input | 0.0585 | |
| | WWLB | Input | 0.078 | |
| | Q | Output | | 0.456 |
| | QN | Output | | 0.255 |
| `fa_antenna_1` | A | Input | | 0.2304 |
| `fa_buf_1` | A | Input | 0.065 | |
| | X | Output | | 0.255 |
| `fa_buf_4` | A | Input | 0.0975 | |
| | X | Output | | 0.615 |
| `fa_tiehi_1` | L_HI | Output | | 0.1005 |
| `fa_tielo_1` | L_LO | Output | | 0.1005 |

A diffusion shared by two devices is one piece of Activ, so it counts once (Y of the NAND2 shares one drain between the A and B pull-ups). An output gives no gate area even where it reaches gates inside the cell, as Q and QN of the latch do, because its own diffusion on the same Metal1 protects those gates. The kit's LEF treats its outputs the same way. D of the latch reaches only the diffusion of the transmission gate, so it gives a diffusion area and no gate area, as the input of the kit's `sg13g2_antennanp` does.

## Timing and power

The Liberty files describe static mode. You must tie CLK of each DML gate to its static level in a static design. The CLK pin has a capacitance but no timing arc.

| Cell | CLK in static mode | Static-mode function | Liberty function | Verilog model with CLK at the other level |
|---|---|---|---|---|
| `fa_dml_nand2_af_1`, `fa_dml_nand2_af_2` | High | Y = !(A & B) | `!(A*B*CLK)` | Y = 1 |
| `fa_dml_inv_bu_1`, `fa_dml_inv_bu_2` | Low | Y = !A | `!A` | Y = 0 while A is high, x while A is low |

The NAND2-A function keeps CLK, because the precharge PMOS and the footer make the gate a complementary NAND3 of A, B and CLK, which holds in every state. The INV-B function leaves CLK out. With CLK high and A low, its pull-up PMOS and its precharge NMOS conduct together and Y settles between the rails, so the Verilog model gives x in that state. `tests/test_states.py` holds both views of every DML gate to the DC level of its extracted netlist, at both corners, in every state in which the view gives 0 or 1.

| Corner | Process | VDD | Temperature | Liberty file |
|---|---|---|---|---|
| `typ_1p20V_25C` | tt | 1.20 V | 25 C | `lib/fileadder_typ_1p20V_25C.lib` |
| `slow_1p08V_125C` | ss | 1.08 V | 125 C | `lib/fileadder_slow_1p08V_125C.lib` |

`make lib` writes both files. It extracts each logic cell with `signoff extract signoff/central.toml CELL` and runs `fileadder.characterise` on that netlist with the kit's `mos_tt` or `mos_ss` section of `cornerMOSlv.lib`. Units and thresholds are those of the kit's files (ns, pF, pW, delay at 50 %, slew from 20 % to 80 %). The input is a straight ramp. The figures are defined as follows:

| Figure | Definition |
|---|---|
| Delay and slew | Slowest side state at each table point |
| Internal energy | Energy drawn from VDD over the edge, less the settled leakage, and less the load's CV2 on a rising output |
| Pin capacitance | Charge drawn from the input source over the swing, median over the kit's 7 by 7 index. For CLK it is taken at 0.0966 ns and 1 fF in a state where the output does not move |
| Leakage | Static power from every source, the inputs included, in each input state. `cell_leakage_power` is the mean of the states |

### Table index

Each delay, transition and energy table starts on the kit's 7 by 7 index of input slew (0.0186 to 2.5074 ns) and load (0.001 to 0.3 pF), and `fileadder.refine` adds points where a timing tool's linear interpolation would stray. Every round simulates each index point and the centre of each table cell. Where the table misses a centre by more than half of 5 % or 2 ps (whichever is larger), the middles of that cell's four sides are simulated too, and each side that misses has its interval halved. A centre whose sides all pass halves the interval of the axis whose sides come nearer to missing, or both intervals when they are within 0.1 of the bound of each other. A round adds at most half of the values that an axis has left before its cap of 16, worst miss first, so that the last values go where misses persist. Rounds go on until no centre or side misses, or until the axes are full. Inserted values are rounded to five significant digits, so the written index is the simulated one. The kit's values are always kept, so the `specify` point below is an index point of every table.

Each timing group has its own index, shared by its delay, transition and energy tables. One index per library and corner would be the union of every group's values: 18 slews by 17 loads at typ and 23 by 15 at slow, which is past the cap. Written that way, the 88 tables of each library would hold 26 928 and 30 360 values, against 11 502 and 10 716 in the committed files. The index sizes are printed per cell by `python3 -m fileadder.characterise`. A disable arc's output is clamped, so its tables are refined along the slew axis only and repeat each row over the kit's loads.

A table that still misses at 16 values is written as it stands. `make lib` then stops unless `signoff/pending` lists it as `plan:check:index:CELL/CORNER/PIN-OUTPUT/TIMING_TYPE` with its worst miss. `signoff` judges tables of kind `cells` only at index points and sharp bends, so `tests/test_refine.py` compares `fa_dml_nand2_af_1` A to Y fall at 0.25 ns and 8 fF, off every index value, with ngspice.

Every output has a `max_capacitance` at which its transition reaches the library's `max_transition` (2.5074 ns, the last slew index point) for the largest input slew. It is read from the output's own `rise_transition` and `fall_transition` tables, on the row of the largest input slew, by linear interpolation between the two loads around the crossing. The smallest load over all arcs and both edges is written. A table that stays below 2.5074 ns gives the last load point (0.3 pF), and one that is already above it at the first load point stops `fileadder.characterise` with the cell and pin. Three-state disable arcs are left out, so Z of the read driver is limited by its A to Z and enable arcs. The arc from D to Q of the latch is also left out, because Q is written through the transmission gate alone and its transition from D follows D's own ramp, which is already 2.5 ns at 1 fF. Q is then limited by the WWL and WWLB arcs, where the same gate drives Q from a settled D. QN keeps every arc.

The limits below are those of the committed Liberty files, as `make lib` wrote them with the refined index.

| Output | typ_1p20V_25C (pF) | slow_1p08V_125C (pF) |
|---|---|---|
| `fa_dml_nand2_af_1` Y | 0.0909682 | 0.0513808 |
| `fa_dml_inv_bu_1` Y | 0.235018 | 0.14295 |
| `fa_dml_nand2_af_2` Y | 0.127731 | 0.0704928 |
| `fa_dml_inv_bu_2` Y | 0.234507 | 0.142325 |
| `fa_rbldrv_1` Z | 0.240545 | 0.155107 |
| `fa_latch_1` Q | 0.253643 | 0.161812 |
| `fa_latch_1` QN | 0.238727 | 0.151 |

The NAND2 is limited by its A to Y fall at both corners. The kit neighbours get the same rule, and only `sg13g2_nand2_1` at the slow corner (0.272363 pF) reaches 2.5074 ns inside its tables.

The read driver has three kinds of arc. A to Z is combinational, with RWL high and RWLB low. RWL and RWLB to Z are `three_state_enable` and `three_state_disable` arcs with the same tables, because both wires switch at once. Internal energy of the enable is written under RWL only, so that a tool that toggles both pins does not count it twice.

| Figure | Definition |
|---|---|
| Enable delay and slew | Z starts at the opposite rail and the load is the table's, as for a combinational arc |
| Disable delay | Z is held by a source 10 % of VDD off the level it was driven to. The delay runs from RWL at 50 % to the moment when the current into that source falls to 10 % of its value while the driver was on. The tables do not depend on the load |
| Disable transition | The time that current takes to fall from 90 % to 10 % of its on value |
| Z capacitance | Charge drawn from a source that ramps Z over the swing with RWL low and RWLB high, the larger of the two levels of A, at 0.0966 ns |

`signoff` does not simulate disable arcs. `tests/test_three_state.py` compares the disable delay at 0.0966 ns with a plain transient whose crossings are found in Python, for both driven levels, and compares the Z capacitance with a hand calculation from the extracted netlist (wire capacitors, drain junctions and gate overlaps). At the slow corner the driver lets go of a low Z before RWL reaches 50 % for input slews of 0.64 ns and more, so those entries of `cell_rise` are negative, down to -0.024 ns at 2.5 ns.

The `specify` delays of the Verilog models are read from the typical file at 0.0966 ns and 0.0234 pF by `fileadder.specify`. For the read driver, RWL and RWLB get Verilog's six delays (0-1, 1-0, 0-z, z-1, 1-z, z-0), where z-1 and z-0 are the enable delays, 0-z and 1-z the disable delays, and 0-1 and 1-0 repeat the enable delays.

The table below compares each gate with its kit neighbour at the typical corner for the arc from A to Y, at an input slew of 0.0966 ns and a load of 0.0234 pF. The fileadder figures were read from `lib/fileadder_typ_1p20V_25C.lib` and the kit's from `sg13g2_stdcell_typ_1p20V_25C.lib`, with `python3 -m fileadder.liberty FILE CELL A Y`, after `make lib` on the commit that added the characteriser. Energy is the sum of `rise_power` and `fall_power`, because the kit splits it between the two edges in another way.

| Cell | Rise delay (ns) | Fall delay (ns) | Energy (fJ) | Capacitance of A (fF) | Leakage (pW) |
|---|---|---|---|---|---|
| `fa_dml_nand2_af_1` | 0.384 | 0.538 | 2.59 | 1.30 | 7.96 |
| `sg13g2_nand2_1` | 0.130 | 0.166 | 4.41 | 2.89 | 81.2 |
| `fa_dml_inv_bu_1` | 0.225 | 0.238 | 2.54 | 1.72 | 19.4 |
| `sg13g2_inv_1` | 0.127 | 0.118 | 3.46 | 2.87 | 63.0 |

The read driver is compared in the same way for the arc from A to Z, and for the enable and disable arcs from RWL (from TE_B for the kit cells). The kit's three-state tables are indexed by the total load, with the cell's own output capacitance added, so their entries were interpolated linearly to 0.0234 pF. `sg13g2_ebufn_2` is the plan's neighbour. `sg13g2_einvn_2` has the same inverting function, and its enable and disable tables hold only the rising edge.

| Cell | A to Z rise / fall (ns) | Enable rise / fall (ns) | Disable from low / high (ns) | A to Z energy (fJ) | Z capacitance (fF) | Leakage (pW) |
|---|---|---|---|---|---|---|
| `fa_rbldrv_1` | 0.237 / 0.186 | 0.218 / 0.171 | 0.006 / 0.013 | 6.26 | 2.02 | 40.4 |
| `sg13g2_ebufn_2` | 0.155 / 0.137 | 0.114 / 0.148 | 0.074 / 0.028 | 18.1 | 5.95 | 236 |
| `sg13g2_einvn_2` | 0.106 / 0.082 | 0.113 / - | 0.081 / - | 5.77 | 6.00 | 240 |

The read driver is at half the kit's drive and half its area, so it is slower into a fixed load. On a read bitline most of the load is the other drivers' Z capacitance, which is a third of the kit cells'. The kit's disable tables follow another definition, so that column only shows the size of the figures.

The DML gates are two to three times slower than their neighbours at this point. Their pull-up networks use PMOS devices at or near the kit's minimum width, and the NAND2 has a third NMOS (the footer) in its stack. In return they have about half the input capacitance and less than a third of the leakage.

The latch has delay arcs from D to Q and QN while WWL is high, and from the opening edge of WWL to Q and QN (`rising_edge`, from WWLB `falling_edge`). D has `setup_falling` and `hold_falling` tables against WWL (`setup_rising` and `hold_rising` against WWLB), and WWL has a `min_pulse_width` table. A setup, hold or pulse-width trial passes when Q and QN settle within 10 % of the rails that the written level gives them, 1 ns after the closing edge, and, for a hold, when neither output crosses half the swing on the way. Each point is the smallest passing gap, found by bisection to 1 ps.

`python3 -m fileadder.characterise` took 248 s for both corners of the central library on 8 cores with the refined index, against 67 s on the kit's 7 by 7 index alone. The first four kit neighbours, those of the central cells, took 281 s against 103 s.

## Read bitline

`benches/bitline.sp` models one read bitline. Four `fa_rbldrv_1` drivers share the wire, which also carries one input of each of two `fa_dml_nand2_af_1` readers (CLK high) and 2 fF for the routed wire. The drivers are enabled in turn, 0, 1, 2, 3 and 0 again, every 4 ns, and driver k holds A = k mod 2, so the bitline flips at every handover. Each handover is break-before-make. The new pair's 100 ps edges start 100 ps after the old pair's have ended.

| Figure | Definition | typ_1p20V_25C | slow_1p08V_125C | Target |
|---|---|---|---|---|
| `swing_v` | Smallest settled high level less the largest settled low level | 1.2002 V | 1.0801 V | at least 0.97 V |
| `flip_ns` | Longest time from the new driver's RWL at 50 % to the bitline at 50 % | 0.110 ns | 0.164 ns | at most 1.0 ns |

The figures come from `signoff run signoff/central.toml` on the extracted cells. The rows `bitline_swing` and `bitline_flip` in `signoff/central.toml` are stretch rows, printed in every run without gating. The longest flip is always the bitline rising, through the stacked PMOS devices.

## Precharge

`benches/precharge.sp` clocks every legal input state of both gates through precharge, evaluate and precharge again. Every A and B state is legal for the footed NAND2. The unheaded inverter is legal only with A high during precharge, so its A is either held high or falls during evaluate. The bench prints the worst current drawn from VDD, averaged from 5 to 9.9 ns into the first precharge, which lasts 10 ns, and from 30 to 40 ns into the 40 ns precharge after the evaluate, so the table gives the settled current. It also counts the output levels that miss their rail by more than 10 % of VDD.

| Figure | typ_1p20V_25C | slow_1p08V_125C | Limit |
|---|---|---|---|
| `nand2_af_na` | 0.521 nA | 0.656 nA | 50 nA |
| `inv_bu_na` | 0.020 nA | 0.161 nA | 50 nA |
| `missed_levels` | 0 | 0 | 0 |
| `nand2_af_2_na` | 1.827 nA | 2.191 nA | 50 nA |
| `inv_bu_2_na` | 0.038 nA | 0.352 nA | 50 nA |
| `missed_levels_2` | 0 | 0 | 0 |

The `_2` gates are clocked beside the `_1` gates in the same states, and their figures are printed under names of their own, so that the locked `_1` rows keep their meaning. These figures come from `signoff run signoff/central.toml` on the extracted cells. The same run sampled mismatch 200 times at the typical corner. The worst samples drew 0.535 nA (NAND2) and 0.040 nA (inverter), and no level was missed. The NAND2 figure is about 0.5 nA above its leakage because the stack nodes of a gate that evaluated low recharge slowly after the next precharge starts. Such a NAND2-A draws more at the end of a short precharge, while its stack nodes recharge.

With its footer removed (`tests/faults/nand2_af_no_footer.patch`), the NAND2 draws 40924 nA at the typical corner and 20755 nA at the slow corner in the A and B high state.

## DML chain

`benches/chain.sp` compares eight DML stages with the same chain of kit cells. The stages alternate `fa_dml_nand2_af_1` and `fa_dml_inv_bu_1`, NAND2 first with B tied high, and each stage loads the next. The eighth stage is loaded by one more NAND2 on a supply of its own. One copy of the DML chain runs in static mode with CLK held, and a second copy runs in dynamic mode, with the NAND2 stages on CLK and the inverters on CLKB. The third chain is built from `sg13g2_nand2_1` and `sg13g2_inv_1`. The chains share one input with 0.0966 ns edges (20 % to 80 %), and each has its own supply.

The clock period is 10 ns, with CLK low (precharge) for the first half. The input rises 1 ns into evaluate and falls 1 ns into precharge, so each dynamic stage evaluates only after the stage before it, with its clock settled. At the slow corner the last dynamic stage reaches 90 % of VDD 1.04 ns after the input edge, 2.96 ns before CLK falls, and every stage has precharged 0.24 ns after CLK falls.

A delay is the time from the input at 50 % to the eighth stage at 50 %, divided by eight. Energies are taken over the second cycle from each chain's own supply. In dynamic mode every stage evaluates and precharges once in that cycle. The clock energy is VDD times the charge that the CLK and CLKB sources deliver, which is what a clock driver on VDD would draw.

| Figure | Definition | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| `dml_static_rise_ps` | DML delay per stage in static mode, input rising | 70.1 ps | 121.0 ps |
| `dml_static_fall_ps` | DML delay per stage in static mode, input falling | 58.0 ps | 102.8 ps |
| `dml_dynamic_ps` | DML delay per stage in dynamic mode, input rising with CLK high | 70.1 ps | 121.0 ps |
| `kit_rise_ps` | Kit delay per stage, input rising | 37.3 ps | 57.9 ps |
| `kit_fall_ps` | Kit delay per stage, input falling | 29.8 ps | 45.4 ps |
| `dynamic_over_kit` | `dml_dynamic_ps` over `kit_rise_ps` | 1.88 | 2.09 |
| `dml_static_fj` | DML energy per cycle in static mode | 35.4 fJ | 28.8 fJ |
| `dml_dynamic_fj` | DML energy per cycle in dynamic mode, clocks excluded | 47.1 fJ | 37.9 fJ |
| `dml_clock_fj` | Clock energy per cycle of the dynamic chain | 9.4 fJ | 7.5 fJ |
| `kit_fj` | Kit energy per cycle | 68.1 fJ | 54.7 fJ |

The figures come from `signoff sim signoff/central.toml chain` at each corner, which took 16 s (typical) and 21 s (slow), and `signoff run signoff/central.toml --only spec` prints the same. Every row is a stretch row in `signoff/central.toml`. Only `chain_dynamic_over_kit` has a bound, at most 1, and it is missed at both corners.

In this chain each gate is fed by a gate of the other type, or by the input, which rises only after CLK. With CLK already high, each gate then acts as the static gate, so the dynamic delay equals the static rising one. A type A gate fed by type A outputs, as in `rf4x4_cla4`, first falls when CLK rises and must then recover, so its dynamic delay is longer than its static one. The evaluating edges are the NAND2 output falling through its three-device stack and the inverter output rising, which are also the slower pair in static mode. Dynamic mode therefore gains no speed in this chain, and the DML stages take 1.9 to 2.1 times as long as the kit's on the same edge. In return the static DML chain draws about half the kit chain's energy. The dynamic chain draws 9 to 12 fJ more than the static one, all of it during precharge, because each inverter's PMOS stays on against its precharge NMOS until the NAND2 output before it has risen through the minimum-width precharge PMOS.

A fourth and a fifth chain repeat the static and dynamic DML chains with `fa_dml_nand2_af_2` and `fa_dml_inv_bu_2`, on clocks of their own so that each clock energy covers one chain. Because speed in dynamic mode is stated per cycle, each dynamic chain also gives its precharge time per stage. All stages precharge at once, so that figure is the slowest stage's time from its clock edge at 50 % to its output within 10 % of VDD of its precharge rail.

| Figure | Definition | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| `dml_precharge_ps` | `_1` precharge time per stage in dynamic mode | 149.1 ps | 236.0 ps |
| `dml2_static_rise_ps` | `_2` delay per stage in static mode, input rising | 40.4 ps | 64.1 ps |
| `dml2_static_fall_ps` | `_2` delay per stage in static mode, input falling | 85.9 ps | 153.5 ps |
| `dml2_dynamic_ps` | `_2` evaluate delay per stage in dynamic mode | 40.4 ps | 64.1 ps |
| `dml2_precharge_ps` | `_2` precharge time per stage in dynamic mode | 83.1 ps | 110.3 ps |
| `dynamic2_over_kit` | `dml2_dynamic_ps` over `kit_rise_ps` | 1.08 | 1.11 |
| `dml2_static_fj` | `_2` energy per cycle in static mode | 54.8 fJ | 44.4 fJ |
| `dml2_dynamic_fj` | `_2` energy per cycle in dynamic mode, clocks excluded | 68.4 fJ | 54.5 fJ |
| `dml2_clock_fj` | Clock energy per cycle of the `_2` dynamic chain | 25.2 fJ | 19.6 fJ |
| `dml_cycle_ps` | `_1` cycle of eight stages, `dml_precharge_ps` plus eight `dml_dynamic_ps` | 709.7 ps | 1203.8 ps |
| `dml2_cycle_ps` | `_2` cycle of eight stages | 406.0 ps | 622.7 ps |
| `kit_cycle_ps` | Kit cycle of eight stages, eight `kit_rise_ps` | 298.7 ps | 463.5 ps |
| `cycle2_over_kit` | `dml2_cycle_ps` over `kit_cycle_ps` | 1.36 | 1.34 |

The `_2` chain evaluates 1.7 to 1.9 times faster than the `_1` chain and precharges 1.8 to 2.1 times faster, at about 1.45 times its dynamic energy and 2.6 to 2.7 times its clock energy. Speed in dynamic mode is judged per cycle, because every stage precharges at once and then evaluates in series, so the chain bench also gives the cycle of eight stages, precharge plus eight evaluations, against eight stage delays of the kit chain, which never precharges. The `_2` cycle is 1.34 to 1.36 times the kit's, which the stretch row `chain_cycle2_over_kit` (at most 1) misses at both corners, as `chain_dynamic2_over_kit` misses the delay per stage by 8 to 11 %. The precharge adds about two stage delays, and each node of the `_2` chain carries 1.59 and 1.42 fF of wire against the kit chain's 1.16 and 0.93 fF.

`tests/test_chain.py` also holds the bench's `_2` cycle to the sum of the eight stage delays and the slowest precharge read from the waveforms.

`tests/test_chain.py` compares `kit_fj` at the typical corner with a hand calculation from the extracted netlists. Each of the eight nodes contributes C times VDD squared, where C holds the wire capacitors, the drain junctions and overlaps of the driving cell and the gates of the receiving cell. The hand figure is 67.4 fJ against 68.1 fJ simulated.

## Core cells

The core cells of release 2 are judged by `signoff run signoff/core.toml`. Their Liberty files are `lib/fileadder_core_typ_1p20V_25C.lib` and `lib/fileadder_core_slow_1p08V_125C.lib`, and their schematics, LEF and Verilog are in `spice/core/`, `lef/core/` and `verilog/core/`. You read both Liberty files of a corner, the core one and the central one, to use the whole library.

| Cell | Function | Sites | Size (um) | Area (um2) | Nearest kit cell | Kit area (um2) |
|---|---|---|---|---|---|---|
| `fa_buf_1` | X = A | 4 | 1.92 x 5.04 | 9.677 | `sg13g2_buf_1` | 7.26 |
| `fa_buf_4` | X = A | 5 | 2.40 x 5.04 | 12.096 | `sg13g2_buf_4` | 14.52 |
| `fa_tiehi_1` | L_HI = 1 | 4 | 1.92 x 5.04 | 9.677 | `sg13g2_tiehi` | 7.26 |
| `fa_tielo_1` | L_LO = 0 | 4 | 1.92 x 5.04 | 9.677 | `sg13g2_tielo` | 7.26 |

Each buffer is an inverter into an output inverter, with the P to N ratio of 1.5 that the latch's output inverter has. The output stage of `fa_buf_4` is four times that of `fa_buf_1` and is drawn in two fingers of each type, because its devices are wider than the template's 0.90 um finger. `fa_buf_4` drives CLK and CLKB of the core block, about 24 gate pins of 0.59 to 0.86 fF (the CLK capacitances of the `_1` gates) plus their wire, so each of its two stages has an electrical fanout of about 3.5. `fa_buf_1` drives the write strobe.

| Cell | First stage P / N (um) | Output stage P / N (um) | A capacitance, typ / slow (fF) |
|---|---|---|---|
| `fa_buf_1` | 0.30 / 0.20 | 0.45 / 0.30 | 1.59 / 1.55 |
| `fa_buf_4` | 0.45 / 0.30 | 1.80 / 1.20 (2 x 0.90 / 2 x 0.60) | 1.96 / 1.91 |

`doc/neighbours.md` compares both buffers with the kit's at both corners. `fa_buf_4` has 0.40 times the output devices of `sg13g2_buf_4` and 0.83 times its area, so into 23.4 fF at 96.6 ps it is 1.28 (rise) and 1.49 (fall) times slower at typ, for 0.44 times the internal energy and 0.47 times the input capacitance. At a fanout of four the delay ratios are 1.08 and 1.29.

The capacitance of A in `fa_buf_4` is 1.20 times 1.63 fF, the oxide capacitance of the first stage's gate area from the model's `toxo`, and the rest is overlap and pin wire (`tests/test_buffers.py`).

A tie cell drives its output through a minimum-width device whose gate is held by a second minimum-width device, so no gate is tied to a rail. In `fa_tiehi_1` the PMOS drives L_HI and its gate is held low by an NMOS whose gate is L_HI. `fa_tielo_1` is the mirror image. Both devices are on, and neither has a voltage across its channel, so only gate tunnelling leaks (1.9 pW at typ, 0.53 pW at slow, against 58 pW for the kit's four-device ties). The Liberty function is the constant, with no arc and no `max_capacitance`, and the footprints are `tiehi` and `tielo`. The buffers share the footprint `buf`.

The table gives the tie levels and the buffers' noise margins from the `ties` and core `margins` benches, as `signoff run signoff/core.toml` wrote them to build/signoff/core/spec/table.md. The tie level is the output over VDD while the tie carries 1 uA into its opposite rail. The buffers' margins are read at the points of slope +1 of their rising transfer curves. The Monte Carlo column is the worst of 200 mismatch samples at the typical corner.

| Figure | Limit | typ_1p20V_25C | slow_1p08V_125C | Worst of 200 samples |
|---|---|---|---|---|
| `ties.tiehi_fraction` | at least 0.9 | 0.99384 | 0.98839 | 0.99319 |
| `ties.tielo_fraction` | at most 0.1 | 0.002409 | 0.004293 | 0.002778 |
| `margins.buf_1_nm_v` (V) | at least 0.1 | 0.578 | 0.528 | 0.529 |
| `margins.buf_4_nm_v` (V) | at least 0.1 | 0.584 | 0.520 | 0.553 |

At typ the output PMOS of `fa_tiehi_1` has 7.39 kOhm at 1 uA, from its own DC curve, which gives 0.99384, the bench's figure (`tests/test_ties.py`).

## Planned cells

These cells are not drawn yet. Their descriptions must hold the rules below, which came from a second reading of the plan.

| Cell | Rule |
|---|---|
| `fa_dmpl_nand2_b_1` | During precharge (CLK high) A and B must be high and BN low. BN must come from a type B output, because a high BN passes through the pass transistor and fights the precharge NMOS. |
| `fa_dmpl_xor2_au_1` | During precharge (CLK low) A must be high and AN and B low, so that the unfooted pull-down is off. |
| `fa_wwldrv_1` | D is captured while EN is low and held while EN is high. WWL is the held D and EN, and WWLB is its complement, so WWL falls as soon as EN falls. |

The block generator will check every driver against the required precharge level of the pin it feeds, and it will refuse static drivers on those pins.
