# Speed of the OPL cells on FO4 chains

We measure speed the way the slides do, on 10-gate chains in which every gate drives four copies of itself ("10-Gate Critical Path Delays (FO of 4)"). The bench is `ovtri.speed`. `signoff run` runs it as the `[[bench]]` named speed at every corner, at the CI step, and judges our own rows on it.

## Bench

| item | value |
|---|---|
| OPL chains | ten ovtri_oplinv_1, ten ovtri_oplnor3_1 |
| kit chains | ten sg13g2_inv_1, ten sg13g2_nor3_1, from the netlists `signoff extract` writes from the kit's layouts |
| netlists | the extracted netlists that `signoff` supplies to the bench (`SIGNOFF_NETLIST`), with its model header |
| load of each gate | the next gate and three copies of itself as one instance with m = 3; the tenth gate has four copies |
| side inputs | B and C of the NOR3 at 0 V |
| phases | straight ramps of 20 ps, gate k on phase k, the loads of gate k on phase k + 1; phases rise one step apart and fall together |
| input levels | A of the first OPL gate at 1 for one evaluation and at 0 for the next, changed in mid-precharge; the kit input rises with phase 1, then falls |
| transient | 5 ps print step and largest internal step, one ngspice process a corner, one thread |

Definitions follow *ovtri architecture*, section Clock phases. The slides' delay runs from phase 1's 50 % point to the last full transition's 50 % point, worse of the two input levels. The settled delay also waits until every held output that sagged below 0.9 VDD is back above it. The lowest held output is the least voltage of a held-high output over its glitch window (its phase's rising edge to the common falling edge), over VDD. The kit chain's delay runs from its input's 50 % point to the tenth output's 50 % point, worse of the two edges, and is also its settled delay. The speedup is the kit chain's settled delay over the OPL chain's.

Energy per evaluation is the energy drawn from the chain's own VDD source over one evaluation and its precharge, the mean of the two input levels (for the kit chain, over the same window from its input edge, the mean of both edges). It leaves out the phase sources, so the OPL chains' clock energy is not in it, and the load copies' own supply.

A run fails, and reports no figure, when a falling output is still above 0.1 VDD or a held output below 0.9 VDD as CLK falls, when an output is not precharged by the next evaluation, or when ngspice reports an error.

## Figures at the CI step

CI runs one step for every chain and corner, 65 ps, the largest step that any chain needs at slow_1p08V_125C to keep its held outputs at 0.7 VDD (the sweep below). These figures are from `signoff run signoff/ovtri.toml` at commit 648f377 on 2026-12-20 (x86_64, 8 cores).

| corner | chain | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | kit delay (ps) | kit energy (fJ) | speedup |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 716.8 | 656.0 | 0.787 | 114.9 | 636.2 | 106.5 | 0.89 |
| typ_1p20V_25C | nor3 | 817.2 | 667.5 | 0.773 | 149.0 | 1434.0 | 129.9 | 1.75 |
| slow_1p08V_125C | inv | 771.8 | 690.2 | 0.755 | 94.9 | 998.0 | 83.8 | 1.29 |
| slow_1p08V_125C | nor3 | 986.1 | 741.7 | 0.713 | 125.0 | 2262.4 | 102.8 | 2.29 |
| fast_1p32V_m40C | inv | 695.2 | 630.9 | 0.785 | 140.3 | 421.5 | 133.2 | 0.61 |
| fast_1p32V_m40C | nor3 | 759.8 | 648.8 | 0.779 | 181.5 | 917.1 | 162.6 | 1.21 |

Every held output stays above our floor of 0.7 VDD. The inverter chain is slower than the kit's at typ_1p20V_25C and fast_1p32V_m40C, because an ideal step of 65 ps is longer than the inverter's own FO4 delay there, so its own speedup row fails and stands in `signoff/pending` with these figures. The step of a real phase chain of ovtri_clkdly_1 cells shrinks with the corner, which the ideal phases do not. Chains on the extracted phase chain come with the rest of the core.

## Sweep

`make speed-sweep` runs every corner at steps of 0 to 70 ps in 5 ps steps, outside CI. We extended the range past 60 ps because the NOR3 chain at slow_1p08V_125C holds 0.7 VDD only from 65 ps. For each chain the sweep picks the least step at which every held output stays at or above 0.7 VDD, our own floor, and gives the same figures at the least step that holds VDD/2, the specification's floor. At the VDD/2 floor the held outputs sit at 0.50 to 0.52 VDD, the next gate's switching point (design review P2), so we do not quote those speedups.

The tables below were written by `python3 -m ovtri.speed sweep --jobs 5 --out build/speed --last 70 --extracted /work/main/build/extracted --corner typ_1p20V_25C --corner slow_1p08V_125C --corner fast_1p32V_m40C (commit 648f377, 2026-12-20, x86_64 with 8 cores)` and are copied here unchanged.

### Least step holding 0.7 VDD (own design floor)

| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | kit settled (ps) | speedup |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 40 | 481.9 | 426.3 | 0.731 | 117.65 | 636.1 | 1.32 |
| typ_1p20V_25C | nor3 | 45 | 650.0 | 495.6 | 0.729 | 152.85 | 1433.7 | 2.21 |
| slow_1p08V_125C | inv | 60 | 735.8 | 648.6 | 0.725 | 95.71 | 998.0 | 1.36 |
| slow_1p08V_125C | nor3 | 65 | 986.1 | 741.7 | 0.713 | 124.99 | 2262.4 | 2.29 |
| fast_1p32V_m40C | inv | 30 | 351.7 | 314.6 | 0.747 | 142.69 | 421.4 | 1.20 |
| fast_1p32V_m40C | nor3 | 30 | 438.1 | 332.0 | 0.719 | 188.94 | 916.7 | 2.09 |

### Least step holding 0.5 VDD (specification floor)

| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | kit settled (ps) | speedup |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 0 | 411.9 | 259.1 | 0.512 | 140.07 | 636.2 | 1.54 |
| typ_1p20V_25C | nor3 | 0 | 638.3 | 294.4 | 0.503 | 184.00 | 1433.0 | 2.25 |
| slow_1p08V_125C | inv | 0 | 671.5 | 432.4 | 0.512 | 111.82 | 998.0 | 1.49 |
| slow_1p08V_125C | nor3 | 0 | 1043.5 | 506.6 | 0.504 | 147.13 | 2261.0 | 2.17 |
| fast_1p32V_m40C | inv | 0 | 265.8 | 168.3 | 0.516 | 178.04 | 421.5 | 1.59 |
| fast_1p32V_m40C | nor3 | 0 | 404.1 | 188.7 | 0.506 | 234.52 | 916.4 | 2.27 |

### Every step

| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | speedup |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 0 | 411.9 | 259.1 | 0.512 | 140.07 | 1.54 |
| typ_1p20V_25C | inv | 5 | 409.8 | 266.2 | 0.513 | 137.13 | 1.55 |
| typ_1p20V_25C | inv | 10 | 407.6 | 271.9 | 0.515 | 133.71 | 1.56 |
| typ_1p20V_25C | inv | 15 | 406.9 | 278.6 | 0.519 | 130.26 | 1.56 |
| typ_1p20V_25C | inv | 20 | 409.3 | 292.2 | 0.532 | 127.08 | 1.55 |
| typ_1p20V_25C | inv | 25 | 415.4 | 316.7 | 0.560 | 124.18 | 1.53 |
| typ_1p20V_25C | inv | 30 | 427.0 | 348.3 | 0.613 | 121.65 | 1.49 |
| typ_1p20V_25C | inv | 35 | 448.1 | 384.9 | 0.680 | 119.41 | 1.42 |
| typ_1p20V_25C | inv | 40 | 481.9 | 426.3 | 0.731 | 117.65 | 1.32 |
| typ_1p20V_25C | inv | 45 | 524.4 | 470.4 | 0.759 | 116.46 | 1.21 |
| typ_1p20V_25C | inv | 50 | 570.7 | 515.4 | 0.772 | 115.71 | 1.11 |
| typ_1p20V_25C | inv | 55 | 618.7 | 561.5 | 0.780 | 115.28 | 1.03 |
| typ_1p20V_25C | inv | 60 | 667.5 | 609.0 | 0.784 | 115.05 | 0.95 |
| typ_1p20V_25C | inv | 65 | 716.8 | 656.0 | 0.787 | 114.95 | 0.89 |
| typ_1p20V_25C | inv | 70 | 766.3 | 702.6 | 0.788 | 114.91 | 0.83 |
| typ_1p20V_25C | nor3 | 0 | 638.3 | 294.4 | 0.503 | 184.00 | 2.25 |
| typ_1p20V_25C | nor3 | 5 | 628.2 | 285.4 | 0.505 | 179.75 | 2.28 |
| typ_1p20V_25C | nor3 | 10 | 617.1 | 285.2 | 0.509 | 175.34 | 2.32 |
| typ_1p20V_25C | nor3 | 15 | 607.2 | 301.3 | 0.520 | 171.05 | 2.36 |
| typ_1p20V_25C | nor3 | 20 | 600.1 | 331.5 | 0.539 | 167.01 | 2.39 |
| typ_1p20V_25C | nor3 | 25 | 596.6 | 360.2 | 0.569 | 163.30 | 2.40 |
| typ_1p20V_25C | nor3 | 30 | 597.9 | 389.4 | 0.609 | 160.03 | 2.40 |
| typ_1p20V_25C | nor3 | 35 | 605.7 | 421.1 | 0.656 | 157.16 | 2.37 |
| typ_1p20V_25C | nor3 | 40 | 622.6 | 456.6 | 0.699 | 154.75 | 2.30 |
| typ_1p20V_25C | nor3 | 45 | 650.0 | 495.6 | 0.729 | 152.85 | 2.21 |
| typ_1p20V_25C | nor3 | 50 | 685.9 | 537.0 | 0.748 | 151.41 | 2.09 |
| typ_1p20V_25C | nor3 | 55 | 727.0 | 579.8 | 0.760 | 150.34 | 1.97 |
| typ_1p20V_25C | nor3 | 60 | 771.2 | 623.5 | 0.768 | 149.55 | 1.86 |
| typ_1p20V_25C | nor3 | 65 | 817.2 | 667.5 | 0.773 | 148.98 | 1.75 |
| typ_1p20V_25C | nor3 | 70 | 864.5 | 713.5 | 0.777 | 148.58 | 1.66 |
| slow_1p08V_125C | inv | 0 | 671.5 | 432.4 | 0.512 | 111.82 | 1.49 |
| slow_1p08V_125C | inv | 5 | 669.3 | 439.4 | 0.512 | 110.72 | 1.49 |
| slow_1p08V_125C | inv | 10 | 666.8 | 445.2 | 0.513 | 109.21 | 1.50 |
| slow_1p08V_125C | inv | 15 | 664.4 | 450.2 | 0.514 | 107.62 | 1.50 |
| slow_1p08V_125C | inv | 20 | 662.5 | 455.4 | 0.516 | 106.06 | 1.51 |
| slow_1p08V_125C | inv | 25 | 661.7 | 462.9 | 0.520 | 104.56 | 1.51 |
| slow_1p08V_125C | inv | 30 | 662.5 | 475.3 | 0.527 | 103.17 | 1.51 |
| slow_1p08V_125C | inv | 35 | 665.3 | 493.7 | 0.540 | 101.80 | 1.50 |
| slow_1p08V_125C | inv | 40 | 670.1 | 517.3 | 0.560 | 100.48 | 1.49 |
| slow_1p08V_125C | inv | 45 | 677.7 | 544.8 | 0.592 | 99.18 | 1.47 |
| slow_1p08V_125C | inv | 50 | 689.7 | 575.7 | 0.636 | 97.92 | 1.45 |
| slow_1p08V_125C | inv | 55 | 708.2 | 610.1 | 0.683 | 96.74 | 1.41 |
| slow_1p08V_125C | inv | 60 | 735.8 | 648.6 | 0.725 | 95.71 | 1.36 |
| slow_1p08V_125C | inv | 65 | 771.8 | 690.2 | 0.755 | 94.90 | 1.29 |
| slow_1p08V_125C | inv | 70 | 813.4 | 733.6 | 0.775 | 94.28 | 1.23 |
| slow_1p08V_125C | nor3 | 0 | 1043.5 | 506.6 | 0.504 | 147.13 | 2.17 |
| slow_1p08V_125C | nor3 | 5 | 1031.9 | 493.3 | 0.504 | 145.32 | 2.19 |
| slow_1p08V_125C | nor3 | 10 | 1020.1 | 485.6 | 0.506 | 143.35 | 2.22 |
| slow_1p08V_125C | nor3 | 15 | 1007.5 | 484.8 | 0.509 | 141.36 | 2.24 |
| slow_1p08V_125C | nor3 | 20 | 995.2 | 491.0 | 0.514 | 139.37 | 2.27 |
| slow_1p08V_125C | nor3 | 25 | 983.5 | 510.8 | 0.523 | 137.43 | 2.30 |
| slow_1p08V_125C | nor3 | 30 | 973.2 | 539.3 | 0.534 | 135.59 | 2.32 |
| slow_1p08V_125C | nor3 | 35 | 964.8 | 566.0 | 0.550 | 133.79 | 2.34 |
| slow_1p08V_125C | nor3 | 40 | 958.6 | 592.1 | 0.570 | 132.07 | 2.36 |
| slow_1p08V_125C | nor3 | 45 | 955.3 | 618.4 | 0.595 | 130.44 | 2.37 |
| slow_1p08V_125C | nor3 | 50 | 955.4 | 645.8 | 0.623 | 128.89 | 2.37 |
| slow_1p08V_125C | nor3 | 55 | 959.9 | 675.2 | 0.653 | 127.46 | 2.36 |
| slow_1p08V_125C | nor3 | 60 | 969.8 | 707.0 | 0.684 | 126.14 | 2.33 |
| slow_1p08V_125C | nor3 | 65 | 986.1 | 741.7 | 0.713 | 124.99 | 2.29 |
| slow_1p08V_125C | nor3 | 70 | 1009.6 | 779.0 | 0.736 | 123.99 | 2.24 |
| fast_1p32V_m40C | inv | 0 | 265.8 | 168.3 | 0.516 | 178.04 | 1.59 |
| fast_1p32V_m40C | inv | 5 | 264.1 | 174.9 | 0.517 | 169.98 | 1.60 |
| fast_1p32V_m40C | inv | 10 | 264.2 | 181.0 | 0.523 | 161.95 | 1.60 |
| fast_1p32V_m40C | inv | 15 | 269.4 | 197.9 | 0.548 | 154.78 | 1.56 |
| fast_1p32V_m40C | inv | 20 | 282.8 | 230.4 | 0.615 | 149.21 | 1.49 |
| fast_1p32V_m40C | inv | 25 | 310.8 | 270.7 | 0.698 | 145.26 | 1.36 |
| fast_1p32V_m40C | inv | 30 | 351.7 | 314.6 | 0.747 | 142.69 | 1.20 |
| fast_1p32V_m40C | inv | 35 | 398.3 | 360.3 | 0.768 | 141.28 | 1.06 |
| fast_1p32V_m40C | inv | 40 | 446.8 | 406.9 | 0.776 | 140.62 | 0.94 |
| fast_1p32V_m40C | inv | 45 | 496.0 | 453.6 | 0.780 | 140.39 | 0.85 |
| fast_1p32V_m40C | inv | 50 | 545.6 | 499.1 | 0.782 | 140.32 | 0.77 |
| fast_1p32V_m40C | inv | 55 | 595.4 | 542.0 | 0.784 | 140.32 | 0.71 |
| fast_1p32V_m40C | inv | 60 | 645.2 | 585.9 | 0.784 | 140.31 | 0.65 |
| fast_1p32V_m40C | inv | 65 | 695.2 | 630.9 | 0.785 | 140.31 | 0.61 |
| fast_1p32V_m40C | inv | 70 | 745.1 | 675.9 | 0.785 | 140.31 | 0.57 |
| fast_1p32V_m40C | nor3 | 0 | 404.1 | 188.7 | 0.506 | 234.52 | 2.27 |
| fast_1p32V_m40C | nor3 | 5 | 397.5 | 184.5 | 0.508 | 224.36 | 2.31 |
| fast_1p32V_m40C | nor3 | 10 | 391.7 | 199.1 | 0.521 | 214.56 | 2.34 |
| fast_1p32V_m40C | nor3 | 15 | 390.3 | 227.8 | 0.552 | 205.84 | 2.35 |
| fast_1p32V_m40C | nor3 | 20 | 395.4 | 258.2 | 0.607 | 198.60 | 2.32 |
| fast_1p32V_m40C | nor3 | 25 | 410.2 | 292.9 | 0.672 | 192.97 | 2.23 |
| fast_1p32V_m40C | nor3 | 30 | 438.1 | 332.0 | 0.719 | 188.94 | 2.09 |
| fast_1p32V_m40C | nor3 | 35 | 476.1 | 374.0 | 0.744 | 186.11 | 1.93 |
| fast_1p32V_m40C | nor3 | 40 | 519.4 | 417.4 | 0.758 | 184.18 | 1.77 |
| fast_1p32V_m40C | nor3 | 45 | 565.5 | 462.2 | 0.767 | 182.93 | 1.62 |
| fast_1p32V_m40C | nor3 | 50 | 613.1 | 509.2 | 0.772 | 182.17 | 1.50 |
| fast_1p32V_m40C | nor3 | 55 | 661.5 | 556.3 | 0.775 | 181.75 | 1.39 |
| fast_1p32V_m40C | nor3 | 60 | 710.5 | 603.3 | 0.777 | 181.56 | 1.29 |
| fast_1p32V_m40C | nor3 | 65 | 759.8 | 648.8 | 0.779 | 181.50 | 1.21 |
| fast_1p32V_m40C | nor3 | 70 | 809.2 | 692.6 | 0.780 | 181.50 | 1.13 |

The CI step is 65 ps, the largest 0.7 VDD step of any chain at slow_1p08V_125C.

## Area

| cell | sites | area (um2) | nearest kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|
| ovtri_oplinv_1 | 6 | 14.52 | sg13g2_inv_1 | 5.44 | 2.67 |
| ovtri_oplnor3_1 | 9 | 21.77 | sg13g2_nor3_1 | 9.07 | 2.40 |

Our areas are the `area_um2` figures of the same `signoff run`. The kit areas are the SIZE of each cell in the kit's LEF (sg13g2_stdcell.lef), 1.44 and 2.40 um wide by 3.78 um, read on 2026-12-20. Our row is 5.04 um high because of the guard rings.

## Checks of the figures

Two figures are held to a second calculation in `tests/test_speed.py`, at typ_1p20V_25C and the CI step, within 20 %. The results below come from the test's own functions, called on commit 648f377 on 2026-12-20.

| figure | second calculation | result |
|---|---|---|
| kit inverter chain delay | sum of ten FO4 stage delays from the kit's typical Liberty, alternating fall and rise, slews carried stage to stage, load four A pins with their extracted wiring | 623.0 and 636.2 ps simulated against 656.0 and 663.8 ps (ratio 0.95 and 0.96) |
| OPL inverter chain, slides' delay | nine steps plus one FO4 fall of ovtri_oplinv_1, simulated alone with CLK rising, its A held high by a copy of itself that also drives three twins | 71.0 ps past the nine steps against 72.0 ps (ratio 0.99) |

At FO4 the kit inverter's rise and fall differ by less than 2 % in its Liberty, so an exchanged edge cannot move the chain's figure. The test checks instead that every stage's output edge follows the Liberty's order.
