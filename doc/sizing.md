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

In the `_2` drive the opposite network of the best CMOS gate is scaled by one factor per function, so that it reaches the width of the kit's `_1` cell of that function, capped at the widest single finger. The beside network is not scaled. It stays at 0.15 um, as the thesis sizes every device beside the precharge device. In the `_2` DML gate the footer is as wide as the opposite network, and the precharge device has the width that the precharge search below chooses. A precharge device wider than one finger is drawn as two devices of half the width. The precharge device is off while CLK is held, so its width barely moves these curves.

`make sizing` also fails, naming the cell, when a drawn `_2` cell's beside network is not 0.15 um or its precharge device, summed over its fingers, differs from the chosen width.

## Results

| Gate | DML cell | Best CMOS width (um) | Drawn `_1` width (um) | Shortfall (mV) | `_2` opposite (um) | `_2` beside (um) | `_2` precharge (um) |
|---|---|---|---|---|---|---|---|
| INV | `fa_dml_inv_bu_1` | PMOS 0.44 | 0.43 | 1.3 | PMOS 0.90 | NMOS 0.15 | NMOS 0.45 |
| NAND2 | `fa_dml_nand2_af_1` | NMOS 0.20 | 0.18 | 0.9 | NMOS 0.74 | PMOS 0.15 | PMOS 1.20 |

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
| `_2` NMOS width (beside) | 0.15 um |
| `_2` precharge NMOS width | 0.45 um |

With CLK held low, the DML gate's own curves give these margins. The CMOS gate at the `_2` widths is listed below them.

| Gate | Input | VIL (mV) | VIH (mV) | NML (mV) | NMH (mV) |
|---|---|---|---|---|---|
| `fa_dml_inv_bu_1` | A | 526.0 | 670.8 | 526.0 | 529.2 |
| `fa_dml_inv_bu_2` | A | 568.2 | 718.1 | 568.2 | 481.9 |
| CMOS gate at `_2` | A | 568.2 | 718.1 | 568.2 | 481.9 |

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
| `_2` PMOS width (beside) | 0.15 um |
| `_2` precharge PMOS width | 1.20 um, 2 fingers of 0.6 um |

With CLK held high, the DML gate's own curves give these margins. The CMOS gate at the `_2` widths is listed below them.

| Gate | Input | VIL (mV) | VIH (mV) | NML (mV) | NMH (mV) |
|---|---|---|---|---|---|
| `fa_dml_nand2_af_1` | A | 524.5 | 659.7 | 524.5 | 540.3 |
| `fa_dml_nand2_af_1` | B | 532.5 | 656.6 | 532.5 | 543.4 |
| `fa_dml_nand2_af_2` | A | 453.0 | 596.0 | 453.0 | 604.0 |
| `fa_dml_nand2_af_2` | B | 467.0 | 593.6 | 467.0 | 606.4 |
| CMOS gate at `_2` | A | 449.7 | 592.5 | 449.7 | 607.5 |
| CMOS gate at `_2` | B | 464.0 | 589.9 | 464.0 | 610.1 |

![Transfer curves of the NAND2](sizing/nand2.png)

## Precharge search

All gates of a dynamic path precharge at once and then evaluate in series, so the `_2` precharge devices are sized for the shortest cycle of an eight-stage chain, T_pre + 8 T_eval. The chain is the second-drive chain of the chain bench (`benches/chain.sp`) in dynamic mode: eight stages that alternate `fa_dml_nand2_af_2` and `fa_dml_inv_bu_2`, with B of every NAND2 tied high, and a ninth NAND2 stage as the load. Each stage is the `_2` DML gate of this study, built from schematic devices with the kit's pre-layout junction defaults. Every stage output carries a fixed wire capacitance of 1.0 fF, which lies between the kit chain's extracted wire of 0.93 and 1.16 fF a node. The search runs on schematics with that wire load and no other parasitics, so its cycle is shorter than the chain bench's on the extracted cells.

| Setting | Value |
|---|---|
| Supply, process, temperature | 1.2 V, tt, 25 C |
| Clock period | 3 ns, the chain input rising 0.5 ns into evaluate |
| Clock and input slew | 96.6 ps from 20 % to 80 % |
| Time step | 1 ps, at most 5 ps |
| Wire on every stage output | 1.0 fF to VSS |
| Precharge widths of both gates | 0.15 um to 1.80 um in steps of 0.15 um, every pair |
| Chains per ngspice run | 12 |
| Tie | Cycles less than 0.1 ps above the least |

T_eval is the delay from the chain input rising through 50 %, with the clock already in evaluate, to stage 8 rising through 50 %, divided by eight. T_pre is the time of the slowest stage from the clock's falling edge at 50 % until its output is within 10 % of VDD of its precharge rail. Both are taken in the second clock cycle, after the first evaluate has set every stack node, as the chain bench takes them. The chosen pair has the least cycle, and on a tie the narrower total width, then the narrower NAND2 device. A width wider than one finger (0.90 um) is simulated as two devices of half the width. A width off the grid or wider than two fingers is refused with an error that names it.

The chosen widths are 1.20 um for the NAND2 precharge PMOS and 0.45 um for the INV precharge NMOS, with T_pre 87.7 ps, T_eval 41.6 ps and a cycle of 420.4 ps. The table gives the chosen pair, its neighbours on the grid, the pair with the next least cycle and the chain of the `_2` cells as `fileadder/cells.py` draws them, on the same schematic bench.

| NAND2 precharge PMOS (um) | INV precharge NMOS (um) | T_pre (ps) | T_eval (ps) | Cycle (ps) | Note |
|---|---|---|---|---|---|
| 0.90 | 0.30 | 100.7 | 40.00 | 420.7 | next least cycle |
| 1.05 | 0.30 | 97.4 | 40.61 | 422.2 |  |
| 1.05 | 0.45 | 92.9 | 41.06 | 421.3 |  |
| 1.05 | 0.60 | 92.4 | 41.50 | 424.4 |  |
| 1.20 | 0.30 | 94.7 | 41.13 | 423.8 |  |
| 1.20 | 0.45 | 87.7 | 41.58 | 420.4 | chosen |
| 1.20 | 0.60 | 87.3 | 42.03 | 423.6 |  |
| 1.35 | 0.30 | 92.3 | 41.65 | 425.5 |  |
| 1.35 | 0.45 | 84.9 | 42.11 | 421.8 |  |
| 1.35 | 0.60 | 83.4 | 42.56 | 423.8 |  |
| 1.20 | 0.45 | 87.7 | 41.58 | 420.4 | drawn `_2` cells |
