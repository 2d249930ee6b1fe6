<!-- written by make sizing (python3 -m fileadder.sizing) from the kit's models and fileadder/cells.py; do not edit -->
# Sizing study

A DML gate is a CMOS gate with a precharge device beside one of its networks. The devices beside the precharge device are drawn at the kit's minimum width, and the opposite network is sized like the CMOS gate of the same function, as in the thesis "Design of 32-bit Carry Look-Ahead adders in DML and DMPL" (sections Dual Mode Logic and Sizing). The CMOS gate's transfer curve is centred, and the DML gate's own curve with CLK held then sits off centre. The sign-off's noise-margin rows judge the DML gate's own curve.

## Method

You run the study with `make sizing`, which rewrites this page and its plots. It sweeps the schematic of each function's CMOS gate with the kit's models at these fixed settings:

| Setting | Value |
|---|---|
| Supply, process, temperature | 1.2 V, tt, 25 C |
| Input sweep step | 1 mV |
| Network beside the precharge device | 0.15 um |
| Opposite network | 0.15 um to 1.50 um in steps of 0.01 um |
| Tolerance of a drawn `_1` width | 5 mV below the best |
| Widest single finger | 0.90 um |

Each input is swept from 0 V to VDD with the other inputs at their non-controlling level. VIL and VIH are the first and the last input voltage at which the curve's slope is -1. VOL and VOH are the outputs with the input at VDD and at 0 V, so NML = VIL - VOL and NMH = VOH - VIH. The smaller margin of a width is the least of NML and NMH over every input, and the best width has the largest smaller margin (the narrower one on a tie). Near the best width the margin changes by less than a few mV, and the pick moves with the sweep step, so the step and the grid are fixed in `fileadder/sizing.py`.

A drawn `_1` width passes when its CMOS gate's smaller margin is within the tolerance of the best. Otherwise `make sizing` exits with an error that names the cell, its width, its margin and the best. `make check` runs `make sizing-check`, which writes this page under build/doc and fails where it differs from the committed one.

The `_2` drive is the best CMOS gate scaled by one factor per function, so that the opposite network reaches the width of the kit's `_1` cell of that function, capped at the widest single finger. The beside network is scaled by the same factor, rounded to the grid with halves up and capped the same way. In the `_2` DML gate the footer is as wide as the opposite network and the precharge device as wide as the beside network. The precharge device is off while CLK is held, so its width barely moves these curves, and its final size is set by the dynamic-mode benches.

## Results

| Gate | DML cell | Best CMOS width (um) | Drawn `_1` width (um) | Shortfall (mV) | `_2` opposite (um) | `_2` beside (um) |
|---|---|---|---|---|---|---|
| INV | `fa_dml_inv_bu_1` | PMOS 0.44 | 0.43 | 1.3 | PMOS 0.90 | NMOS 0.31 |
| NAND2 | `fa_dml_nand2_af_1` | NMOS 0.20 | 0.18 | 0.9 | NMOS 0.74 | PMOS 0.56 |

## INV (`fa_dml_inv_bu_1`)

`fa_dml_inv_bu_1` is a type B gate, so its NMOS network sits beside the precharge device and is held at 0.15 um while the PMOS network is swept. Its nearest kit cell is `sg13g2_inv_1`.

| PMOS width (um) | NML (mV) | NMH (mV) | Smaller margin (mV) | Note |
|---|---|---|---|---|
| 0.40 | 522.0 | 534.0 | 522.0 |  |
| 0.41 | 523.3 | 532.4 | 523.3 |  |
| 0.42 | 524.7 | 530.8 | 524.7 |  |
| 0.43 | 526.0 | 529.2 | 526.0 | drawn `_1` |
| 0.44 | 527.3 | 527.7 | 527.3 | best |
| 0.45 | 528.5 | 526.2 | 526.2 |  |
| 0.46 | 529.8 | 524.7 | 524.7 |  |
| 0.47 | 531.0 | 523.3 | 523.3 |  |
| 0.48 | 532.2 | 521.9 | 521.9 |  |

| Item | Value |
|---|---|
| Best PMOS width | 0.44 um, smaller margin 527.3 mV |
| Drawn `_1` PMOS width | 0.43 um, smaller margin 526.0 mV, 1.3 mV below the best |
| PMOS width of `sg13g2_inv_1` | 1.12 um |
| Scale factor to `_2` | 2.045 |
| `_2` PMOS width (opposite) | 0.90 um |
| `_2` NMOS width (beside) | 0.31 um |

With CLK held low, the DML gate's own curves give these margins. The CMOS gate at the `_2` widths is listed below them.

| Gate | Input | VIL (mV) | VIH (mV) | NML (mV) | NMH (mV) |
|---|---|---|---|---|---|
| `fa_dml_inv_bu_1` | A | 526.0 | 670.8 | 526.0 | 529.2 |
| `fa_dml_inv_bu_2` | A | 569.2 | 715.5 | 569.2 | 484.5 |
| CMOS gate at `_2` | A | 569.2 | 715.5 | 569.2 | 484.5 |

![Transfer curves of the INV](sizing/inv.png)

## NAND2 (`fa_dml_nand2_af_1`)

`fa_dml_nand2_af_1` is a type A gate, so its PMOS network sits beside the precharge device and is held at 0.15 um while the NMOS network is swept. Its nearest kit cell is `sg13g2_nand2_1`.

| NMOS width (um) | NML (mV) | NMH (mV) | Smaller margin (mV) | Note |
|---|---|---|---|---|
| 0.16 | 513.1 | 551.2 | 513.1 |  |
| 0.17 | 516.5 | 547.9 | 516.5 |  |
| 0.18 | 518.3 | 546.2 | 518.3 | drawn `_1` |
| 0.19 | 519.1 | 545.5 | 519.1 |  |
| 0.20 | 519.3 | 545.4 | 519.3 | best |
| 0.21 | 518.9 | 545.8 | 518.9 |  |
| 0.22 | 518.1 | 546.5 | 518.1 |  |
| 0.23 | 517.2 | 547.5 | 517.2 |  |
| 0.24 | 516.0 | 548.6 | 516.0 |  |

| Item | Value |
|---|---|
| Best NMOS width | 0.20 um, smaller margin 519.3 mV |
| Drawn `_1` NMOS width | 0.18 um, smaller margin 518.3 mV, 0.9 mV below the best |
| NMOS width of `sg13g2_nand2_1` | 0.74 um |
| Scale factor to `_2` | 3.700 |
| `_2` NMOS width (opposite) | 0.74 um |
| `_2` PMOS width (beside) | 0.56 um |

With CLK held high, the DML gate's own curves give these margins. The CMOS gate at the `_2` widths is listed below them.

| Gate | Input | VIL (mV) | VIH (mV) | NML (mV) | NMH (mV) |
|---|---|---|---|---|---|
| `fa_dml_nand2_af_1` | A | 524.5 | 659.7 | 524.5 | 540.3 |
| `fa_dml_nand2_af_1` | B | 532.5 | 656.6 | 532.5 | 543.4 |
| `fa_dml_nand2_af_2` | A | 499.1 | 647.5 | 499.1 | 552.5 |
| `fa_dml_nand2_af_2` | B | 510.4 | 644.1 | 510.4 | 555.9 |
| CMOS gate at `_2` | A | 493.9 | 642.0 | 493.9 | 558.0 |
| CMOS gate at `_2` | B | 505.7 | 638.2 | 505.7 | 561.8 |

![Transfer curves of the NAND2](sizing/nand2.png)
