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
| 0.001 | 0.131 | 0.0812 / 0.0448 | 0.0944 | 0.0974 | 0.0912 / 0.053 | 4.38 | 3.69 / 5.66 | 0 | 0.176 |
| 0.00518 | 0.256 | 0.138 / 0.0645 | 0.178 | 0.181 | 0.175 / 0.0758 | 10.4 | 9.85 / 11.8 | 0 | 0.188 |
| 0.0234 | 0.802 | 0.383 / 0.118 | 0.539 | 0.543 | 0.538 / 0.151 | 36.7 | 36.2 / 38.4 | 0 | 0.193 |

### fa_dml_inv_bu_1 (kit neighbour sg13g2_inv_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.0581 | 0.0587 / 0.039 | 0.0608 | 0.0599 | 0.0599 / 0.0397 | 3.62 | 3.53 / 4.61 | 0 | 0.103 |
| 0.00687 | 0.109 | 0.109 / 0.0636 | 0.107 | 0.107 | 0.107 / 0.0677 | 12.2 | 12.2 / 13.1 | 0 | 0.148 |
| 0.0234 | 0.242 | 0.237 / 0.103 | 0.225 | 0.224 | 0.224 / 0.116 | 36.3 | 36.2 / 37.1 | 0 | 0.162 |

### fa_dml_nand2_af_2 (kit neighbour sg13g2_nand2_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.0724 | 0.0978 / 0.0448 | 0.0674 | 0.0659 | 0.0576 / 0.053 | 8.14 | 5.25 / 5.66 | 0.000524 | 0.726 |
| 0.00911 | 0.122 | 0.21 / 0.0777 | 0.118 | 0.116 | 0.11 / 0.0927 | 20 | 17.2 / 17.5 | 0.000784 | 0.868 |
| 0.0234 | 0.207 | 0.404 / 0.118 | 0.204 | 0.201 | 0.195 / 0.151 | 40.8 | 38 / 38.4 | 0.000883 | 0.917 |

### fa_dml_inv_bu_2 (kit neighbour sg13g2_inv_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.0567 | 0.0664 / 0.039 | 0.046 | 0.0445 | 0.0445 / 0.0397 | 4.63 | 4.46 / 4.61 | 0 | 0.206 |
| 0.00924 | 0.106 | 0.133 / 0.0701 | 0.0849 | 0.0839 | 0.0837 / 0.0751 | 16.7 | 16.5 / 16.5 | 0 | 0.329 |
| 0.0234 | 0.181 | 0.244 / 0.103 | 0.134 | 0.133 | 0.133 / 0.116 | 37.4 | 37.1 / 37.1 | 0 | 0.362 |

## slow_1p08V_125C

### fa_dml_nand2_af_1 (kit neighbour sg13g2_nand2_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.206 | 0.119 / 0.0612 | 0.15 | 0.153 | 0.14 / 0.0723 | 3.6 | 3.1 / 4.6 | 0.000624 | 0.154 |
| 0.00508 | 0.425 | 0.22 / 0.0835 | 0.294 | 0.298 | 0.286 / 0.102 | 8.39 | 7.96 / 9.55 | 0.000638 | 0.156 |
| 0.0234 | 1.4 | 0.666 / 0.164 | 0.939 | 0.944 | 0.933 / 0.227 | 29.7 | 29.4 / 31.3 | 0.000645 | 0.156 |

### fa_dml_inv_bu_1 (kit neighbour sg13g2_inv_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.081 | 0.0822 / 0.0532 | 0.0801 | 0.0791 | 0.0791 / 0.0548 | 2.96 | 2.93 / 3.7 | 0.00142 | 0.11 |
| 0.00672 | 0.157 | 0.157 / 0.0821 | 0.146 | 0.145 | 0.145 / 0.0867 | 9.85 | 9.8 / 10.5 | 0.00142 | 0.128 |
| 0.0234 | 0.378 | 0.37 / 0.144 | 0.335 | 0.333 | 0.333 / 0.16 | 29.5 | 29.4 / 30.3 | 0.00142 | 0.132 |

### fa_dml_nand2_af_2 (kit neighbour sg13g2_nand2_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.0926 | 0.149 / 0.0612 | 0.0969 | 0.0924 | 0.08 / 0.0723 | 6.65 | 4.41 / 4.6 | 0.0052 | 0.692 |
| 0.00884 | 0.166 | 0.347 / 0.1 | 0.176 | 0.17 | 0.158 / 0.128 | 16 | 13.8 / 14.1 | 0.00498 | 0.739 |
| 0.0234 | 0.299 | 0.704 / 0.164 | 0.321 | 0.314 | 0.302 / 0.227 | 33.1 | 30.9 / 31.3 | 0.00502 | 0.753 |

### fa_dml_inv_bu_2 (kit neighbour sg13g2_inv_1)

| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| 0.001 | 0.0768 | 0.0916 / 0.0532 | 0.0625 | 0.061 | 0.061 / 0.0548 | 3.75 | 3.67 / 3.7 | 0.00309 | 0.226 |
| 0.00899 | 0.148 | 0.196 / 0.0906 | 0.11 | 0.109 | 0.109 / 0.0967 | 13.4 | 13.2 / 13.2 | 0.00309 | 0.286 |
| 0.0234 | 0.276 | 0.381 / 0.144 | 0.188 | 0.186 | 0.186 / 0.16 | 30.4 | 30.2 / 30.3 | 0.00309 | 0.297 |

## Output wiring

The wire on an output is the sum of every capacitor that `signoff extract` puts on its net, coupling to other nets included. It is given for every output of every logic cell, beside the kit neighbour's wire on the pin of the same name. A dash marks a pin that the neighbour does not have. You can print the same table after `make extract` with `python3 -m fileadder.wiring`.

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
