<!-- Written by make dynamic (python3 -m fileadder.dynamic) from the extracted cells and the Liberty files of both libraries; do not edit -->
# Dynamic mode

A DML gate runs dynamically when its clock toggles. The output is precharged to its rail while CLK is in precharge (low for a type A gate, high for a type B gate) and evaluates when CLK changes. This page gives what one cycle costs in time and energy, and beside each figure the static-mode figure of the same kind, from our Liberty file and from the kit neighbour's (ours / kit).

Every edge, on CLK and on the data pins, is a straight ramp with a 20 to 80 % slew of 0.0966 ns, and each clock phase lasts 4 ns. The loads are the first load of the Liberty tables (0.001 pF), 0.0234 pF and the cell's own fanout-of-4 load (four times the capacitance of its first data pin at that corner). The netlists are those of `signoff extract`.

| Figure | Definition | Static figure beside it |
|---|---|---|
| Precharge | CLK at 50 % into precharge, to the output within 10 % of its precharge rail | Delay of the same output edge |
| Evaluate from CLK | CLK at 50 % into evaluate, to the output at 50 %, with the inputs set so that the output flips | Delay of the same output edge |
| Evaluate from data | A data pin at 50 %, with CLK already in evaluate, to the output at 50 % | Delay of the same output edge |
| Energy, flipping | From VDD over one precharge and one evaluate phase, the output flipping | Rise plus fall internal energy plus the load's C V^2 |
| Energy, holding | The same, with the output held at its precharge level | |
| CLK energy | Drawn from the CLK source over the same cycle | |

Each figure is the worst over the input states that give it. Where an unheaded type B gate's input must be high during precharge, that input switches together with CLK.

## typ_1p20V_25C

### fa_dml_nand2_af_1 (kit neighbour sg13g2_nand2_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.132 | 0.0818 / 0.0448 | 0.0952 | 0.0982 | 0.092 / 0.053 | 4.44 | 3.76 / 5.66 | 0 | 0.178 |
| 0.00518 | 0.258 | 0.138 / 0.0641 | 0.179 | 0.182 | 0.175 / 0.0753 | 10.5 | 9.83 / 11.8 | 0 | 0.19 |
| 0.0234 | 0.803 | 0.384 / 0.118 | 0.54 | 0.544 | 0.538 / 0.151 | 36.8 | 36.3 / 38.4 | 0 | 0.195 |

### fa_dml_inv_bu_1 (kit neighbour sg13g2_inv_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.0588 | 0.0592 / 0.039 | 0.0613 | 0.0604 | 0.0604 / 0.0397 | 3.68 | 3.6 / 4.61 | 0 | 0.105 |
| 0.00687 | 0.11 | 0.106 / 0.0634 | 0.108 | 0.107 | 0.103 / 0.0674 | 12.3 | 12.2 / 13.1 | 0 | 0.149 |
| 0.0234 | 0.242 | 0.238 / 0.103 | 0.226 | 0.225 | 0.225 / 0.116 | 36.3 | 36.2 / 37.1 | 0 | 0.163 |

### fa_dml_nand2_af_2 (kit neighbour sg13g2_nand2_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.086 | 0.0664 / 0.0448 | 0.0691 | 0.0694 | 0.0615 / 0.053 | 8.54 | 5.82 / 5.66 | 0.000707 | 0.65 |
| 0.0111 | 0.168 | 0.124 / 0.0837 | 0.131 | 0.132 | 0.123 / 0.101 | 23.3 | 20.7 / 20.5 | 0.00103 | 0.752 |
| 0.0234 | 0.265 | 0.194 / 0.118 | 0.205 | 0.205 | 0.199 / 0.151 | 41.1 | 38.7 / 38.4 | 0.00116 | 0.775 |

### fa_dml_inv_bu_2 (kit neighbour sg13g2_inv_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.048 | 0.0641 / 0.039 | 0.0505 | 0.0482 | 0.0482 / 0.0397 | 5.4 | 5.11 / 4.61 | 0 | 0.343 |
| 0.0104 | 0.0862 | 0.116 / 0.073 | 0.0912 | 0.0897 | 0.0843 / 0.0785 | 19.1 | 18.8 / 18.1 | 0.00055 | 0.543 |
| 0.0234 | 0.126 | 0.188 / 0.103 | 0.136 | 0.135 | 0.135 / 0.116 | 38.2 | 37.8 / 37.1 | 0.000541 | 0.607 |

## slow_1p08V_125C

### fa_dml_nand2_af_1 (kit neighbour sg13g2_nand2_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.208 | 0.12 / 0.0612 | 0.151 | 0.154 | 0.142 / 0.0723 | 3.65 | 3.15 / 4.6 | 0 | 0.156 |
| 0.00509 | 0.428 | 0.22 / 0.0828 | 0.296 | 0.3 | 0.287 / 0.102 | 8.44 | 7.95 / 9.55 | 0 | 0.158 |
| 0.0234 | 1.41 | 0.667 / 0.164 | 0.941 | 0.945 | 0.934 / 0.227 | 29.8 | 29.4 / 31.3 | 0 | 0.158 |

### fa_dml_inv_bu_1 (kit neighbour sg13g2_inv_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.0817 | 0.0828 / 0.0532 | 0.0807 | 0.0797 | 0.0797 / 0.0548 | 3.02 | 2.98 / 3.7 | 0.00143 | 0.111 |
| 0.00673 | 0.158 | 0.156 / 0.0821 | 0.147 | 0.145 | 0.145 / 0.0868 | 9.91 | 9.75 / 10.5 | 0.00148 | 0.129 |
| 0.0234 | 0.378 | 0.37 / 0.144 | 0.335 | 0.334 | 0.334 / 0.16 | 29.5 | 29.4 / 30.3 | 0.00148 | 0.132 |

### fa_dml_nand2_af_2 (kit neighbour sg13g2_nand2_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.112 | 0.0865 / 0.0612 | 0.0994 | 0.0976 | 0.0847 / 0.0723 | 7 | 4.86 / 4.6 | 0.00506 | 0.599 |
| 0.0108 | 0.233 | 0.172 / 0.109 | 0.197 | 0.195 | 0.182 / 0.141 | 18.5 | 16.5 / 16.4 | 0.00528 | 0.629 |
| 0.0234 | 0.388 | 0.283 / 0.164 | 0.322 | 0.32 | 0.308 / 0.227 | 33.4 | 31.5 / 31.3 | 0.00494 | 0.635 |

### fa_dml_inv_bu_2 (kit neighbour sg13g2_inv_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.0645 | 0.0855 / 0.0532 | 0.0678 | 0.0655 | 0.0654 / 0.0548 | 4.36 | 4.23 / 3.7 | 0.00296 | 0.367 |
| 0.0101 | 0.114 | 0.169 / 0.0945 | 0.12 | 0.118 | 0.116 / 0.101 | 15.3 | 15 / 14.5 | 0.00313 | 0.481 |
| 0.0234 | 0.181 | 0.293 / 0.144 | 0.192 | 0.189 | 0.189 / 0.16 | 31.1 | 30.8 / 30.3 | 0.00313 | 0.505 |

## Output wiring

The wire on an output is the sum of every capacitor that `signoff extract` puts on its net, coupling to other nets included. It is given for every output of every logic cell, beside the kit neighbour's wire on the pin of the same name. A dash marks a pin that the neighbour does not have. You can print the same table after `make extract` with `python3 -m fileadder.wiring`.

| Cell | Output | Wire (fF) | Kit neighbour | Kit wire (fF) |
|---|---|---|---|---|
| `fa_dml_nand2_af_1` | Y | 0.87 | `sg13g2_nand2_1` | 0.80 |
| `fa_dml_inv_bu_1` | Y | 0.77 | `sg13g2_inv_1` | 0.47 |
| `fa_dml_nand2_af_2` | Y | 0.95 | `sg13g2_nand2_1` | 0.80 |
| `fa_dml_inv_bu_2` | Y | 0.85 | `sg13g2_inv_1` | 0.47 |
| `fa_rbldrv_1` | Z | 0.97 | `sg13g2_ebufn_2` | 0.51 |
| `fa_latch_1` | Q | 2.06 | `sg13g2_dlhq_1` | 0.61 |
| `fa_latch_1` | QN | 1.08 | `sg13g2_dlhq_1` | - |
