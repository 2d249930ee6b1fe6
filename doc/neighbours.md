<!-- written by make neighbours (python3 -m fileadder.neighbours) from build/lib/fileadder_typ_1p20V_25C.lib, build/lib/fileadder_slow_1p08V_125C.lib, build/lib/fileadder_core_typ_1p20V_25C.lib, build/lib/fileadder_core_slow_1p08V_125C.lib, build/lib/neighbours_typ_1p20V_25C.lib, build/lib/neighbours_slow_1p08V_125C.lib, libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib, libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl, build/spice/CELL.spice, build/signoff/central/report.json, build/signoff/core/report.json and build/signoff/neighbours/report.json -->
# Kit neighbours

Each central cell, and each core cell of release 2, is compared here with the nearest cell of the kit's standard-cell library (`sg13g2_stdcell`). Both cells of a pair were characterised by `fileadder.characterise` from their extracted layouts, with the same testbenches, thresholds and index refinement, so the differences below come from the cells and not from the method.

| Our cell | Kit's cell | Output compared | Data arcs | Fanout-of-4 pin |
|---|---|---|---|---|
| `fa_dml_nand2_af_1` | `sg13g2_nand2_1` | Y | A, B | A |
| `fa_dml_inv_bu_1` | `sg13g2_inv_1` | Y | A | A |
| `fa_rbldrv_1` | `sg13g2_ebufn_2` | Z | A | A |
| `fa_latch_1` | `sg13g2_dlhq_1` | Q | D | D |
| `fa_buf_1` | `sg13g2_buf_1` | X | A | A |
| `fa_buf_4` | `sg13g2_buf_4` | X | A | A |

## Reading the tables

Every figure was read from the cell's own Liberty file at its corner (typical is typ_1p20V_25C, slow is slow_1p08V_125C). Our central cells' files are `build/lib/fileadder_typ_1p20V_25C.lib` and `build/lib/fileadder_slow_1p08V_125C.lib`, our core cells' are `build/lib/fileadder_core_typ_1p20V_25C.lib` and `build/lib/fileadder_core_slow_1p08V_125C.lib`, and the kit cells' are `build/lib/neighbours_typ_1p20V_25C.lib` and `build/lib/neighbours_slow_1p08V_125C.lib`. The ratio is ours over the kit's, and every figure is rounded to three significant figures.

Delays and output transitions are given at three points of each cell's own table:

- the first point, which is the first slew with the first load (18.6 ps and 1.00 fF in every table),
- a slew of 96.6 ps with a load of 23.4 fF,
- the fanout-of-4 load at a slew of 96.6 ps.

The fanout-of-4 load is four times the capacitance of the cell's own pin named in the table above, and the table is interpolated linearly in load between the two index points around it. Every timing group has an index of its own, refined from the kit's where interpolation strays (doc/datasheet.md, Table index), so each table is read on its own load index.

Where a cell has more than one data arc, as the NAND2 has from A and B, the larger figure of the arcs is given. Edges are named by the output, because our read driver inverts and the kit's `sg13g2_ebufn_2` does not. CLK of the NAND2 and the inverter is held in static mode and has no arc, and our latch's QN has no counterpart, so neither is compared.

The internal energy is the rise plus the fall energy of the data arc at 96.6 ps and 23.4 fF. Liberty gives it in pJ (its capacitance unit of 1 pF times its voltage unit of 1 V squared), and the tables give it in fJ. Leakage is the cell's `cell_leakage_power`.

Setup and hold are those of the data pin against the closing edge of the enable (WWL falling for `fa_latch_1`, GATE falling for `sg13g2_dlhq_1`), for a rising and a falling data edge. The first point is the first data slew with the first enable slew, and the worst is the largest value over the whole table.

The tie cells (`fa_tiehi_1` with `sg13g2_tiehi` and `fa_tielo_1` with `sg13g2_tielo`) have no input, so they have no arc, no pin capacitance and no energy table, and only their area and leakage are compared. The output level under 1 uA of load is not compared. The core run judges ours in its rows `tiehi_level` and `tielo_level`, but neither the kit's Liberty file nor the neighbours run gives a level for the kit's ties.

A dash stands for a pin that the other cell does not have, or for a ratio of two figures that are not both positive.

## Sign-off

The central run is `signoff run signoff/central.toml`, the core run, which reads our core cells' Liberty files, is `signoff run signoff/core.toml`, and the neighbours run is `signoff run signoff/neighbours.toml` (signoff 1.6c). Until release 2 is complete, the core run can at best be OPEN, because the rows of the cells and the block not built yet are listed in `signoff/pending`. The kit's median error is the reference check of the neighbours run, the median difference between the kit cells' characterised delays and slews and the kit's own Liberty tables at that corner. A run that is not a pass names its failed and open checks in parentheses. After you rebuild a library, run its sign-off again before `make neighbours`, because it refuses a Liberty file whose digest differs from the one that its run recorded.

| Corner | Central run | Core run | Neighbours run | Kit's median error (%) |
|---|---|---|---|---|
| typ_1p20V_25C | PASS | OPEN (routed, spec) | PASS | 4.79 |
| slow_1p08V_125C | PASS | OPEN (routed, spec) | PASS | 3.74 |

## fa_dml_nand2_af_1 and sg13g2_nand2_1

| Figure | Typical ours | Typical kit | Typical ratio | Slow ours | Slow kit | Slow ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 12.1 | 7.26 | 1.67 | 12.1 | 7.26 | 1.67 |
| A capacitance (fF) | 1.29 | 3.31 | 0.391 | 1.27 | 3.19 | 0.398 |
| B capacitance (fF) | 1.20 | 3.14 | 0.383 | 1.18 | 3.02 | 0.390 |
| CLK capacitance (fF) | 0.862 | – | – | 0.839 | – | – |
| Fanout-of-4 load (fF) | 5.18 | 13.2 | 0.391 | 5.08 | 12.8 | 0.398 |
| Y rise delay, first point (ps) | 51.5 | 24.4 | 2.11 | 88.6 | 34.3 | 2.59 |
| Y rise delay, 96.6 ps and 23.4 fF (ps) | 387 | 121 | 3.20 | 671 | 168 | 4.00 |
| Y rise delay, fanout of 4 (ps) | 142 | 92.6 | 1.53 | 225 | 121 | 1.86 |
| Y fall delay, first point (ps) | 71.2 | 32.1 | 2.22 | 123 | 48.5 | 2.53 |
| Y fall delay, 96.6 ps and 23.4 fF (ps) | 543 | 153 | 3.55 | 943 | 233 | 4.05 |
| Y fall delay, fanout of 4 (ps) | 181 | 111 | 1.63 | 297 | 160 | 1.85 |
| Y rise transition, first point (ps) | 49.4 | 17.3 | 2.86 | 89.3 | 26.6 | 3.35 |
| Y rise transition, 96.6 ps and 23.4 fF (ps) | 470 | 108 | 4.36 | 844 | 166 | 5.10 |
| Y rise transition, fanout of 4 (ps) | 128 | 70.6 | 1.81 | 227 | 100 | 2.27 |
| Y fall transition, first point (ps) | 65.4 | 19.8 | 3.30 | 116 | 33.0 | 3.53 |
| Y fall transition, 96.6 ps and 23.4 fF (ps) | 655 | 142 | 4.62 | 1150 | 233 | 4.94 |
| Y fall transition, fanout of 4 (ps) | 176 | 88.4 | 1.99 | 306 | 138 | 2.21 |
| Internal energy, rise plus fall (fJ) | 2.79 | 5.80 | 0.481 | 2.31 | 4.89 | 0.472 |
| Leakage (pW) | 7.96 | 73.7 | 0.108 | 36.6 | 312 | 0.117 |

## fa_dml_inv_bu_1 and sg13g2_inv_1

| Figure | Typical ours | Typical kit | Typical ratio | Slow ours | Slow kit | Slow ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 9.68 | 5.44 | 1.78 | 9.68 | 5.44 | 1.78 |
| A capacitance (fF) | 1.72 | 3.09 | 0.555 | 1.68 | 2.98 | 0.565 |
| CLK capacitance (fF) | 0.588 | – | – | 0.576 | – | – |
| Fanout-of-4 load (fF) | 6.87 | 12.4 | 0.555 | 6.72 | 11.9 | 0.565 |
| Y rise delay, first point (ps) | 29.9 | 19.2 | 1.56 | 43.9 | 26.3 | 1.67 |
| Y rise delay, 96.6 ps and 23.4 fF (ps) | 224 | 116 | 1.94 | 333 | 160 | 2.09 |
| Y rise delay, fanout of 4 (ps) | 107 | 84.8 | 1.26 | 145 | 110 | 1.32 |
| Y fall delay, first point (ps) | 31.7 | 17.8 | 1.79 | 48.7 | 24.5 | 1.99 |
| Y fall delay, 96.6 ps and 23.4 fF (ps) | 237 | 103 | 2.30 | 370 | 144 | 2.57 |
| Y fall delay, fanout of 4 (ps) | 109 | 78.5 | 1.39 | 157 | 101 | 1.55 |
| Y rise transition, first point (ps) | 23.4 | 11.9 | 1.97 | 37.1 | 18.1 | 2.05 |
| Y rise transition, 96.6 ps and 23.4 fF (ps) | 251 | 102 | 2.45 | 393 | 157 | 2.50 |
| Y rise transition, fanout of 4 (ps) | 84.9 | 63.2 | 1.34 | 128 | 87.2 | 1.47 |
| Y fall transition, first point (ps) | 23.8 | 9.04 | 2.63 | 39.7 | 14.5 | 2.75 |
| Y fall transition, 96.6 ps and 23.4 fF (ps) | 256 | 77.7 | 3.29 | 423 | 125 | 3.38 |
| Y fall transition, fanout of 4 (ps) | 86.4 | 49.5 | 1.74 | 138 | 70.4 | 1.96 |
| Internal energy, rise plus fall (fJ) | 2.47 | 3.45 | 0.715 | 2.07 | 2.98 | 0.695 |
| Leakage (pW) | 19.4 | 58.0 | 0.334 | 111 | 303 | 0.366 |

## fa_rbldrv_1 and sg13g2_ebufn_2

| Figure | Typical ours | Typical kit | Typical ratio | Slow ours | Slow kit | Slow ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 9.68 | 18.1 | 0.533 | 9.68 | 18.1 | 0.533 |
| A capacitance (fF) | 2.99 | 2.90 | 1.03 | 2.90 | 2.80 | 1.04 |
| RWL capacitance (fF) | 1.52 | – | – | 1.48 | – | – |
| RWLB / TE_B capacitance (fF) | 1.53 | 5.67 | 0.270 | 1.48 | 5.45 | 0.272 |
| Fanout-of-4 load (fF) | 12.0 | 11.6 | 1.03 | 11.6 | 11.2 | 1.04 |
| Z rise delay, first point (ps) | 49.4 | 56.2 | 0.878 | 74.3 | 86.7 | 0.858 |
| Z rise delay, 96.6 ps and 23.4 fF (ps) | 236 | 158 | 1.49 | 358 | 230 | 1.55 |
| Z rise delay, fanout of 4 (ps) | 154 | 123 | 1.25 | 225 | 173 | 1.30 |
| Z fall delay, first point (ps) | 39.8 | 58.8 | 0.678 | 61.7 | 88.9 | 0.694 |
| Z fall delay, 96.6 ps and 23.4 fF (ps) | 185 | 143 | 1.30 | 288 | 208 | 1.38 |
| Z fall delay, fanout of 4 (ps) | 126 | 118 | 1.07 | 186 | 165 | 1.13 |
| Z rise transition, first point (ps) | 37.3 | 19.7 | 1.90 | 57.8 | 30.6 | 1.89 |
| Z rise transition, 96.6 ps and 23.4 fF (ps) | 260 | 109 | 2.39 | 404 | 168 | 2.40 |
| Z rise transition, fanout of 4 (ps) | 147 | 61.5 | 2.39 | 222 | 92.3 | 2.40 |
| Z fall transition, first point (ps) | 26.2 | 17.5 | 1.49 | 43.2 | 27.7 | 1.56 |
| Z fall transition, 96.6 ps and 23.4 fF (ps) | 180 | 76.5 | 2.35 | 298 | 125 | 2.39 |
| Z fall transition, fanout of 4 (ps) | 102 | 45.2 | 2.25 | 164 | 71.0 | 2.31 |
| Internal energy, rise plus fall (fJ) | 6.21 | 18.6 | 0.333 | 5.11 | 15.1 | 0.339 |
| Leakage (pW) | 40.4 | 217 | 0.187 | 179 | 919 | 0.195 |

## fa_latch_1 and sg13g2_dlhq_1

| Figure | Typical ours | Typical kit | Typical ratio | Slow ours | Slow kit | Slow ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 16.9 | 30.8 | 0.549 | 16.9 | 30.8 | 0.549 |
| D capacitance (fF) | 6.35 | 2.68 | 2.37 | 6.37 | 2.59 | 2.45 |
| WWL / GATE capacitance (fF) | 2.53 | 2.95 | 0.857 | 2.51 | 2.80 | 0.894 |
| WWLB capacitance (fF) | 2.05 | – | – | 2.02 | – | – |
| Fanout-of-4 load (fF) | 25.4 | 10.7 | 2.37 | 25.5 | 10.4 | 2.45 |
| Q rise delay, first point (ps) | 24.3 | 176 | 0.138 | 37.7 | 278 | 0.136 |
| Q rise delay, 96.6 ps and 23.4 fF (ps) | 144 | 274 | 0.528 | 227 | 416 | 0.545 |
| Q rise delay, fanout of 4 (ps) | 154 | 238 | 0.646 | 243 | 358 | 0.678 |
| Q fall delay, first point (ps) | 23.3 | 152 | 0.154 | 36.2 | 241 | 0.150 |
| Q fall delay, 96.6 ps and 23.4 fF (ps) | 137 | 239 | 0.570 | 215 | 369 | 0.584 |
| Q fall delay, fanout of 4 (ps) | 145 | 210 | 0.690 | 230 | 318 | 0.724 |
| Q rise transition, first point (ps) | 48.7 | 18.5 | 2.63 | 70.6 | 28.8 | 2.45 |
| Q rise transition, 96.6 ps and 23.4 fF (ps) | 258 | 104 | 2.48 | 390 | 161 | 2.42 |
| Q rise transition, fanout of 4 (ps) | 275 | 54.3 | 5.06 | 419 | 82.2 | 5.10 |
| Q fall transition, first point (ps) | 36.6 | 16.7 | 2.19 | 58.3 | 26.8 | 2.18 |
| Q fall transition, 96.6 ps and 23.4 fF (ps) | 201 | 80.0 | 2.52 | 330 | 132 | 2.50 |
| Q fall transition, fanout of 4 (ps) | 214 | 43.8 | 4.89 | 354 | 70.0 | 5.06 |
| Internal energy, rise plus fall (fJ) | 11.3 | 42.0 | 0.268 | 9.16 | 33.8 | 0.271 |
| Leakage (pW) | 38.4 | 334 | 0.115 | 244 | 1680 | 0.146 |
| Setup, D rise, first point (ps) | 60.0 | 92.0 | 0.652 | 94.0 | 145 | 0.648 |
| Setup, D rise, worst (ps) | 1800 | 383 | 4.69 | 1910 | 559 | 3.41 |
| Setup, D fall, first point (ps) | 42.0 | 30.0 | 1.40 | 63.0 | 50.0 | 1.26 |
| Setup, D fall, worst (ps) | 1700 | 275 | 6.19 | 1790 | 413 | 4.33 |
| Hold, D rise, first point (ps) | -35.0 | -91.0 | – | -50.0 | -144 | – |
| Hold, D rise, worst (ps) | -35.0 | 8.67 | – | -50.0 | -4.00 | – |
| Hold, D fall, first point (ps) | -28.0 | -29.0 | – | -37.0 | -49.0 | – |
| Hold, D fall, worst (ps) | 191 | 267 | 0.713 | 214 | 364 | 0.586 |

## fa_buf_1 and sg13g2_buf_1

| Figure | Typical ours | Typical kit | Typical ratio | Slow ours | Slow kit | Slow ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 9.68 | 7.26 | 1.33 | 9.68 | 7.26 | 1.33 |
| A capacitance (fF) | 1.59 | 2.64 | 0.602 | 1.55 | 2.55 | 0.610 |
| Fanout-of-4 load (fF) | 6.35 | 10.5 | 0.602 | 6.21 | 10.2 | 0.610 |
| X rise delay, first point (ps) | 60.2 | 45.9 | 1.31 | 96.6 | 70.7 | 1.37 |
| X rise delay, 96.6 ps and 23.4 fF (ps) | 246 | 142 | 1.73 | 375 | 207 | 1.81 |
| X rise delay, fanout of 4 (ps) | 130 | 106 | 1.23 | 190 | 149 | 1.28 |
| X fall delay, first point (ps) | 69.7 | 49.5 | 1.41 | 112 | 75.1 | 1.48 |
| X fall delay, 96.6 ps and 23.4 fF (ps) | 231 | 135 | 1.72 | 363 | 198 | 1.83 |
| X fall delay, fanout of 4 (ps) | 137 | 106 | 1.30 | 201 | 148 | 1.35 |
| X rise transition, first point (ps) | 22.7 | 15.4 | 1.47 | 36.3 | 24.4 | 1.49 |
| X rise transition, 96.6 ps and 23.4 fF (ps) | 239 | 104 | 2.30 | 374 | 161 | 2.32 |
| X rise transition, fanout of 4 (ps) | 73.4 | 53.1 | 1.38 | 113 | 79.9 | 1.42 |
| X fall transition, first point (ps) | 22.4 | 14.9 | 1.51 | 37.1 | 23.9 | 1.55 |
| X fall transition, 96.6 ps and 23.4 fF (ps) | 188 | 79.9 | 2.35 | 318 | 132 | 2.41 |
| X fall transition, fanout of 4 (ps) | 60.6 | 42.6 | 1.42 | 100 | 67.7 | 1.48 |
| Internal energy, rise plus fall (fJ) | 5.78 | 11.5 | 0.502 | 4.76 | 9.44 | 0.504 |
| Leakage (pW) | 34.8 | 101 | 0.345 | 176 | 526 | 0.335 |

## fa_buf_4 and sg13g2_buf_4

| Figure | Typical ours | Typical kit | Typical ratio | Slow ours | Slow kit | Slow ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 12.1 | 14.5 | 0.833 | 12.1 | 14.5 | 0.833 |
| A capacitance (fF) | 1.96 | 4.13 | 0.474 | 1.91 | 3.98 | 0.479 |
| Fanout-of-4 load (fF) | 7.83 | 16.5 | 0.474 | 7.63 | 15.9 | 0.479 |
| X rise delay, first point (ps) | 67.3 | 59.7 | 1.13 | 108 | 93.1 | 1.16 |
| X rise delay, 96.6 ps and 23.4 fF (ps) | 148 | 116 | 1.28 | 216 | 162 | 1.33 |
| X rise delay, fanout of 4 (ps) | 119 | 110 | 1.08 | 170 | 152 | 1.11 |
| X fall delay, first point (ps) | 77.2 | 52.7 | 1.46 | 119 | 78.7 | 1.51 |
| X fall delay, 96.6 ps and 23.4 fF (ps) | 155 | 104 | 1.49 | 225 | 144 | 1.56 |
| X fall delay, fanout of 4 (ps) | 128 | 99.2 | 1.29 | 180 | 135 | 1.33 |
| X rise transition, first point (ps) | 19.8 | 17.2 | 1.15 | 31.9 | 27.3 | 1.17 |
| X rise transition, 96.6 ps and 23.4 fF (ps) | 71.0 | 37.5 | 1.89 | 111 | 58.3 | 1.90 |
| X rise transition, fanout of 4 (ps) | 35.3 | 31.4 | 1.13 | 55.2 | 48.0 | 1.15 |
| X fall transition, first point (ps) | 21.9 | 14.8 | 1.48 | 34.6 | 23.2 | 1.49 |
| X fall transition, 96.6 ps and 23.4 fF (ps) | 62.1 | 31.4 | 1.98 | 101 | 49.9 | 2.03 |
| X fall transition, fanout of 4 (ps) | 34.9 | 26.7 | 1.31 | 55.5 | 41.3 | 1.35 |
| Internal energy, rise plus fall (fJ) | 14.1 | 32.2 | 0.437 | 11.6 | 26.0 | 0.446 |
| Leakage (pW) | 115 | 310 | 0.370 | 592 | 1640 | 0.362 |

## fa_antenna_1 and sg13g2_antennanp

`sg13g2_antennanp` has no arc, so it was not characterised here. Its area and the capacitance of A are read from the kit's own Liberty file at each corner (`libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib` under the PDK), and ours from our file. The diode areas are the `a` parameters of the diodes in each cell's schematic, `build/spice/fa_antenna_1.spice` and the kit's `sg13g2_stdcell.cdl`.

| Figure | Typical ours | Typical kit | Typical ratio | Slow ours | Slow kit | Slow ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 4.84 | 5.44 | 0.889 | 4.84 | 5.44 | 0.889 |
| A capacitance (fF) | 0.147 | 1.08 | 0.137 | 0.156 | 1.12 | 0.139 |
| N+ diode to VSS, `dantenna` (um2) | 0.230 | 0.608 | 0.379 | 0.230 | 0.608 | 0.379 |
| P+ diode to VDD, `dpantenna` (um2) | – | 1.41 | – | – | 1.41 | – |

## fa_tiehi_1 and sg13g2_tiehi

| Figure | Typical ours | Typical kit | Typical ratio | Slow ours | Slow kit | Slow ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 9.68 | 7.26 | 1.33 | 9.68 | 7.26 | 1.33 |
| Leakage (pW) | 1.92 | 53.2 | 0.0360 | 0.527 | 12.7 | 0.0416 |

## fa_tielo_1 and sg13g2_tielo

| Figure | Typical ours | Typical kit | Typical ratio | Slow ours | Slow kit | Slow ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 9.68 | 7.26 | 1.33 | 9.68 | 7.26 | 1.33 |
| Leakage (pW) | 1.92 | 54.3 | 0.0353 | 0.527 | 11.5 | 0.0460 |

## Delay against load

Each figure shows the delay of both output edges of both cells against load at a slew of 96.6 ps and the typ_1p20V_25C corner, at the load points of each cell's own index. Both axes are logarithmic, and the dotted lines mark the two fanout-of-4 loads.

![fa_dml_nand2_af_1 and sg13g2_nand2_1](neighbours/fa_dml_nand2_af_1.png)

![fa_dml_inv_bu_1 and sg13g2_inv_1](neighbours/fa_dml_inv_bu_1.png)

![fa_rbldrv_1 and sg13g2_ebufn_2](neighbours/fa_rbldrv_1.png)

![fa_latch_1 and sg13g2_dlhq_1](neighbours/fa_latch_1.png)

![fa_buf_1 and sg13g2_buf_1](neighbours/fa_buf_1.png)

![fa_buf_4 and sg13g2_buf_4](neighbours/fa_buf_4.png)
