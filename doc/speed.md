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
| input levels | A of the first OPL gate at 0 for one unmeasured evaluation, then at 1 and at 0 for the two measured ones, changed in mid-precharge; the kit input follows with phase 1 |
| transient | 5 ps print step and largest internal step, one ngspice process a corner, one thread |

Definitions follow *ovtri architecture*, section Clock phases. The slides' delay runs from phase 1's 50 % point to the last full transition's 50 % point, worse of the two input levels. The settled delay also waits until every held output that sagged below 0.9 VDD is back above it. The lowest held output is the least voltage of a held-high output over its glitch window (its phase's rising edge to the common falling edge), over VDD. The kit chain's delay runs from its input's 50 % point to the tenth output's 50 % point, worse of the two edges, and is also its settled delay. The speedup is the kit chain's settled delay over the OPL chain's.

Energy per evaluation is the energy drawn from the chain's own VDD source over one evaluation and its precharge, the mean of the two input levels (for the kit chain, over the same window from its input edge, the mean of both edges). It leaves out the phase sources, so the OPL chains' clock energy is not in it, and the load copies' own supply.

The unmeasured evaluation comes first because the operating point leaves every foot node near 1.0 V, where a real precharge leaves it at 0.75 to 0.78 V, and a first evaluation straight after it sags further than any later one (design review row P13).

A run fails, and reports no figure, when a falling output is still above 0.1 VDD or a held output below 0.9 VDD as CLK falls, when an output is not precharged by the next evaluation, or when ngspice reports an error.

## Figures at the CI step

CI runs one step for every chain and corner, 45 ps, the largest step that any chain needs at slow_1p08V_125C to keep its held outputs at 0.7 VDD (the sweep below). These figures are from `signoff run signoff/ovtri.toml` at commit 21fd55e on 2026-12-20 (x86_64, 8 cores).

| corner | chain | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | kit delay (ps) | kit energy (fJ) | speedup |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 508.7 | 468.7 | 0.810 | 116.4 | 636.1 | 106.5 | 1.25 |
| typ_1p20V_25C | nor3 | 581.6 | 490.1 | 0.841 | 167.5 | 1433.8 | 129.0 | 2.47 |
| slow_1p08V_125C | inv | 596.7 | 517.6 | 0.704 | 99.2 | 998.0 | 83.8 | 1.67 |
| slow_1p08V_125C | nor3 | 812.5 | 587.2 | 0.715 | 144.4 | 2262.1 | 102.3 | 2.78 |
| fast_1p32V_m40C | inv | 488.8 | 452.8 | 0.817 | 140.4 | 421.4 | 133.1 | 0.86 |
| fast_1p32V_m40C | nor3 | 529.3 | 462.4 | 0.858 | 200.0 | 916.9 | 161.5 | 1.73 |

Every held output stays above our floor of 0.7 VDD, with the least margin in the inverter chain at slow_1p08V_125C (0.704 VDD). The inverter chain is slower than the kit's at fast_1p32V_m40C only, because an ideal step of 45 ps, sized for slow_1p08V_125C, is longer than the inverter's own FO4 delay there, so its own speedup row fails at that corner and stands in `signoff/pending` with these figures. The step of a real phase chain of ovtri_clkdly_1 cells shrinks with the corner, which the ideal phases do not. Chains on the extracted phase chain come with the rest of the core.

## Sweep

`make speed-sweep` runs every corner at steps of 0 to 70 ps in 5 ps steps, outside CI. For each chain the sweep picks the least step at which every held output stays at or above 0.7 VDD, our own floor, and gives the same figures at the least step that holds VDD/2, the specification's floor. At the VDD/2 floor the held outputs sit at 0.52 to 0.54 VDD, the next gate's switching point (design review P2), so we do not quote those speedups.

The tables below were written by `python3 -m ovtri.speed sweep --jobs 7 --out /tmp/sw2/build/speed --last 70 --extracted /tmp/sw2/build/extracted --corner typ_1p20V_25C --corner slow_1p08V_125C --corner fast_1p32V_m40C (commit 99844ad, 2026-12-20, x86_64 with 8 cores)` on the kept diffusion orders and are copied here unchanged.

### Least step holding 0.7 VDD (own design floor)

| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | kit settled (ps) | speedup |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 30 | 384.4 | 336.7 | 0.722 | 121.35 | 636.2 | 1.65 |
| typ_1p20V_25C | nor3 | 30 | 514.7 | 375.1 | 0.732 | 176.18 | 1433.5 | 2.79 |
| slow_1p08V_125C | inv | 45 | 596.7 | 517.6 | 0.704 | 99.23 | 998.0 | 1.67 |
| slow_1p08V_125C | nor3 | 45 | 812.5 | 587.2 | 0.715 | 144.45 | 2262.1 | 2.78 |
| fast_1p32V_m40C | inv | 20 | 259.4 | 225.4 | 0.709 | 148.94 | 421.5 | 1.63 |
| fast_1p32V_m40C | nor3 | 25 | 371.3 | 290.1 | 0.778 | 211.73 | 916.7 | 2.47 |

### Least step holding 0.5 VDD (specification floor)

| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | kit settled (ps) | speedup |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 0 | 359.1 | 226.2 | 0.519 | 141.04 | 636.2 | 1.77 |
| typ_1p20V_25C | nor3 | 0 | 538.2 | 184.8 | 0.531 | 203.63 | 1433.0 | 2.66 |
| slow_1p08V_125C | inv | 0 | 586.9 | 380.1 | 0.519 | 113.59 | 998.0 | 1.70 |
| slow_1p08V_125C | nor3 | 0 | 887.0 | 321.1 | 0.535 | 164.55 | 2261.1 | 2.55 |
| fast_1p32V_m40C | inv | 0 | 232.8 | 147.4 | 0.521 | 177.07 | 421.5 | 1.81 |
| fast_1p32V_m40C | nor3 | 0 | 359.9 | 134.0 | 0.522 | 256.72 | 916.4 | 2.55 |

### Every step

| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | speedup |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 0 | 359.1 | 226.2 | 0.519 | 141.04 | 1.77 |
| typ_1p20V_25C | inv | 5 | 355.2 | 231.6 | 0.520 | 138.34 | 1.79 |
| typ_1p20V_25C | inv | 10 | 350.9 | 236.2 | 0.525 | 134.76 | 1.81 |
| typ_1p20V_25C | inv | 15 | 349.6 | 247.9 | 0.540 | 131.00 | 1.82 |
| typ_1p20V_25C | inv | 20 | 353.1 | 270.2 | 0.577 | 127.50 | 1.80 |
| typ_1p20V_25C | inv | 25 | 363.4 | 300.2 | 0.645 | 124.22 | 1.75 |
| typ_1p20V_25C | inv | 30 | 384.4 | 336.7 | 0.722 | 121.35 | 1.65 |
| typ_1p20V_25C | inv | 35 | 419.1 | 378.8 | 0.771 | 119.11 | 1.52 |
| typ_1p20V_25C | inv | 40 | 462.0 | 423.3 | 0.798 | 117.51 | 1.38 |
| typ_1p20V_25C | inv | 45 | 508.7 | 468.7 | 0.810 | 116.45 | 1.25 |
| typ_1p20V_25C | inv | 50 | 557.0 | 514.5 | 0.816 | 115.78 | 1.14 |
| typ_1p20V_25C | inv | 55 | 606.1 | 561.2 | 0.820 | 115.42 | 1.05 |
| typ_1p20V_25C | inv | 60 | 655.5 | 608.5 | 0.822 | 115.25 | 0.97 |
| typ_1p20V_25C | inv | 65 | 705.2 | 654.7 | 0.823 | 115.20 | 0.90 |
| typ_1p20V_25C | inv | 70 | 755.0 | 697.3 | 0.824 | 115.19 | 0.84 |
| typ_1p20V_25C | nor3 | 0 | 538.2 | 184.8 | 0.531 | 203.63 | 2.66 |
| typ_1p20V_25C | nor3 | 5 | 546.5 | 231.5 | 0.534 | 200.12 | 2.62 |
| typ_1p20V_25C | nor3 | 10 | 545.0 | 269.4 | 0.542 | 195.58 | 2.63 |
| typ_1p20V_25C | nor3 | 15 | 536.9 | 297.8 | 0.565 | 190.61 | 2.67 |
| typ_1p20V_25C | nor3 | 20 | 525.9 | 321.4 | 0.606 | 185.56 | 2.73 |
| typ_1p20V_25C | nor3 | 25 | 516.8 | 346.1 | 0.665 | 180.64 | 2.77 |
| typ_1p20V_25C | nor3 | 30 | 514.7 | 375.1 | 0.732 | 176.18 | 2.79 |
| typ_1p20V_25C | nor3 | 35 | 524.7 | 409.5 | 0.787 | 172.45 | 2.73 |
| typ_1p20V_25C | nor3 | 40 | 548.3 | 448.5 | 0.821 | 169.57 | 2.61 |
| typ_1p20V_25C | nor3 | 45 | 581.6 | 490.1 | 0.841 | 167.45 | 2.47 |
| typ_1p20V_25C | nor3 | 50 | 620.8 | 533.2 | 0.853 | 165.92 | 2.31 |
| typ_1p20V_25C | nor3 | 55 | 663.7 | 577.1 | 0.860 | 164.82 | 2.16 |
| typ_1p20V_25C | nor3 | 60 | 709.0 | 621.5 | 0.865 | 164.06 | 2.02 |
| typ_1p20V_25C | nor3 | 65 | 755.7 | 666.5 | 0.869 | 163.55 | 1.90 |
| typ_1p20V_25C | nor3 | 70 | 803.5 | 712.9 | 0.871 | 163.22 | 1.78 |
| slow_1p08V_125C | inv | 0 | 586.9 | 380.1 | 0.519 | 113.59 | 1.70 |
| slow_1p08V_125C | inv | 5 | 583.3 | 385.6 | 0.519 | 112.69 | 1.71 |
| slow_1p08V_125C | inv | 10 | 578.6 | 389.8 | 0.521 | 111.09 | 1.73 |
| slow_1p08V_125C | inv | 15 | 573.9 | 394.0 | 0.524 | 109.30 | 1.74 |
| slow_1p08V_125C | inv | 20 | 570.2 | 401.3 | 0.530 | 107.49 | 1.75 |
| slow_1p08V_125C | inv | 25 | 568.1 | 414.4 | 0.543 | 105.74 | 1.76 |
| slow_1p08V_125C | inv | 30 | 569.0 | 433.6 | 0.565 | 104.10 | 1.75 |
| slow_1p08V_125C | inv | 35 | 573.0 | 457.3 | 0.600 | 102.45 | 1.74 |
| slow_1p08V_125C | inv | 40 | 581.4 | 485.1 | 0.649 | 100.80 | 1.72 |
| slow_1p08V_125C | inv | 45 | 596.7 | 517.6 | 0.704 | 99.23 | 1.67 |
| slow_1p08V_125C | inv | 50 | 621.6 | 555.3 | 0.750 | 97.85 | 1.61 |
| slow_1p08V_125C | inv | 55 | 655.9 | 596.8 | 0.783 | 96.70 | 1.52 |
| slow_1p08V_125C | inv | 60 | 696.5 | 640.4 | 0.804 | 95.80 | 1.43 |
| slow_1p08V_125C | inv | 65 | 740.9 | 685.1 | 0.817 | 95.10 | 1.35 |
| slow_1p08V_125C | inv | 70 | 787.5 | 730.3 | 0.825 | 94.56 | 1.27 |
| slow_1p08V_125C | nor3 | 0 | 887.0 | 321.1 | 0.535 | 164.55 | 2.55 |
| slow_1p08V_125C | nor3 | 5 | 892.6 | 369.4 | 0.536 | 163.09 | 2.53 |
| slow_1p08V_125C | nor3 | 10 | 892.6 | 408.8 | 0.539 | 161.08 | 2.53 |
| slow_1p08V_125C | nor3 | 15 | 886.7 | 446.4 | 0.545 | 158.87 | 2.55 |
| slow_1p08V_125C | nor3 | 20 | 875.9 | 474.4 | 0.556 | 156.49 | 2.58 |
| slow_1p08V_125C | nor3 | 25 | 861.8 | 497.2 | 0.574 | 154.05 | 2.62 |
| slow_1p08V_125C | nor3 | 30 | 846.5 | 517.8 | 0.600 | 151.62 | 2.67 |
| slow_1p08V_125C | nor3 | 35 | 831.5 | 538.6 | 0.633 | 149.16 | 2.72 |
| slow_1p08V_125C | nor3 | 40 | 819.6 | 561.3 | 0.673 | 146.74 | 2.76 |
| slow_1p08V_125C | nor3 | 45 | 812.5 | 587.2 | 0.715 | 144.45 | 2.78 |
| slow_1p08V_125C | nor3 | 50 | 812.1 | 616.9 | 0.757 | 142.33 | 2.79 |
| slow_1p08V_125C | nor3 | 55 | 820.1 | 650.3 | 0.792 | 140.47 | 2.76 |
| slow_1p08V_125C | nor3 | 60 | 837.3 | 687.0 | 0.819 | 138.89 | 2.70 |
| slow_1p08V_125C | nor3 | 65 | 862.8 | 726.3 | 0.838 | 137.58 | 2.62 |
| slow_1p08V_125C | nor3 | 70 | 894.6 | 767.4 | 0.851 | 136.51 | 2.53 |
| fast_1p32V_m40C | inv | 0 | 232.8 | 147.4 | 0.521 | 177.07 | 1.81 |
| fast_1p32V_m40C | inv | 5 | 229.5 | 152.7 | 0.524 | 169.31 | 1.84 |
| fast_1p32V_m40C | inv | 10 | 229.5 | 161.4 | 0.542 | 161.36 | 1.84 |
| fast_1p32V_m40C | inv | 15 | 238.1 | 188.1 | 0.605 | 154.44 | 1.77 |
| fast_1p32V_m40C | inv | 20 | 259.4 | 225.4 | 0.709 | 148.94 | 1.63 |
| fast_1p32V_m40C | inv | 25 | 296.6 | 268.9 | 0.776 | 144.95 | 1.42 |
| fast_1p32V_m40C | inv | 30 | 341.8 | 313.9 | 0.800 | 142.48 | 1.23 |
| fast_1p32V_m40C | inv | 35 | 390.1 | 360.1 | 0.810 | 141.16 | 1.08 |
| fast_1p32V_m40C | inv | 40 | 439.2 | 406.5 | 0.815 | 140.60 | 0.96 |
| fast_1p32V_m40C | inv | 45 | 488.8 | 452.8 | 0.817 | 140.43 | 0.86 |
| fast_1p32V_m40C | inv | 50 | 538.5 | 496.3 | 0.819 | 140.42 | 0.78 |
| fast_1p32V_m40C | inv | 55 | 588.4 | 537.9 | 0.819 | 140.44 | 0.72 |
| fast_1p32V_m40C | inv | 60 | 638.3 | 582.9 | 0.820 | 140.45 | 0.66 |
| fast_1p32V_m40C | inv | 65 | 688.3 | 627.8 | 0.820 | 140.47 | 0.61 |
| fast_1p32V_m40C | inv | 70 | 738.3 | 672.8 | 0.820 | 140.49 | 0.57 |
| fast_1p32V_m40C | nor3 | 0 | 359.9 | 134.0 | 0.522 | 256.72 | 2.55 |
| fast_1p32V_m40C | nor3 | 5 | 363.1 | 171.3 | 0.528 | 247.63 | 2.52 |
| fast_1p32V_m40C | nor3 | 10 | 360.7 | 199.8 | 0.551 | 237.48 | 2.54 |
| fast_1p32V_m40C | nor3 | 15 | 356.7 | 225.7 | 0.608 | 227.56 | 2.57 |
| fast_1p32V_m40C | nor3 | 20 | 357.1 | 254.6 | 0.698 | 218.78 | 2.57 |
| fast_1p32V_m40C | nor3 | 25 | 371.3 | 290.1 | 0.778 | 211.73 | 2.47 |
| fast_1p32V_m40C | nor3 | 30 | 400.6 | 330.4 | 0.820 | 206.74 | 2.29 |
| fast_1p32V_m40C | nor3 | 35 | 439.3 | 373.3 | 0.840 | 203.42 | 2.09 |
| fast_1p32V_m40C | nor3 | 40 | 483.0 | 417.3 | 0.852 | 201.30 | 1.90 |
| fast_1p32V_m40C | nor3 | 45 | 529.3 | 462.4 | 0.858 | 200.00 | 1.73 |
| fast_1p32V_m40C | nor3 | 50 | 577.1 | 509.1 | 0.862 | 199.27 | 1.59 |
| fast_1p32V_m40C | nor3 | 55 | 625.8 | 555.4 | 0.864 | 198.90 | 1.47 |
| fast_1p32V_m40C | nor3 | 60 | 674.9 | 600.6 | 0.865 | 198.76 | 1.36 |
| fast_1p32V_m40C | nor3 | 65 | 724.3 | 640.5 | 0.866 | 198.75 | 1.27 |
| fast_1p32V_m40C | nor3 | 70 | 773.9 | 685.1 | 0.867 | 198.78 | 1.19 |

The CI step is 45 ps, the largest 0.7 VDD step of any chain at slow_1p08V_125C.

## What the warm bench and the diffusion orders gained

Three sweeps, each by `make speed-sweep` over the same steps and corners, give the least step that holds 0.7 VDD and the speedup there. The first ran on a cold bench and the first diffusion orders (commit 648f377), the second on the warm bench and the same cells (commit 62dba29), and the third on the warm bench and the kept orders (commit 99844ad, the tables above).

| corner | chain | cold, first orders: step (ps) | speedup | warm, first orders: step (ps) | speedup | warm, kept orders: step (ps) | speedup |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 40 | 1.32 | 40 | 1.33 | 30 | 1.65 |
| typ_1p20V_25C | nor3 | 45 | 2.21 | 40 | 2.35 | 30 | 2.79 |
| slow_1p08V_125C | inv | 60 | 1.36 | 60 | 1.36 | 45 | 1.67 |
| slow_1p08V_125C | nor3 | 65 | 2.29 | 60 | 2.39 | 45 | 2.78 |
| fast_1p32V_m40C | inv | 30 | 1.20 | 25 | 1.36 | 20 | 1.63 |
| fast_1p32V_m40C | nor3 | 30 | 2.09 | 30 | 2.12 | 25 | 2.47 |

The warm evaluation alone moved the NOR3 chain at typ_1p20V_25C from 45 to 40 ps and from 2.21 to 2.35, and the CI step from 65 to 60 ps. The kept orders took every chain 5 to 15 ps lower and the CI step to 45 ps.

## Capacitance on the OPL nets

`python3 -m ovtri.parasitics compare` gives, for Y, the foot node n1, every input and CLK, the wiring capacitance (the sum of the extracted capacitors on the net) and the source/drain diffusion area and perimeter (from each device's ad, as, pd and ps), beside the same nets of the kit cell. Both tables are from the netlists of `signoff extract`.

Before the order study (commit a60284d):

| OPL cell | kit cell | net | OPL wiring (fF) | kit wiring (fF) | OPL diffusion (um2) | kit diffusion (um2) | OPL perimeter (um) | kit perimeter (um) |
|---|---|---|---:|---:|---:|---:|---:|---:|
| ovtri_oplinv_1 | sg13g2_inv_1 | Y | 0.858 | 0.465 | 0.9348 | 0.6324 | 5.62 | 5.08 |
| ovtri_oplinv_1 | sg13g2_inv_1 | n1 | 0.363 | - | 0.5328 | - | 4.40 | - |
| ovtri_oplinv_1 | sg13g2_inv_1 | A | 0.664 | 0.361 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplinv_1 | sg13g2_inv_1 | CLK | 0.570 | - | 0.0000 | - | 0.00 | - |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | Y | 1.439 | 0.874 | 0.9584 | 0.9814 | 7.40 | 7.56 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | n1 | 0.688 | - | 0.9842 | - | 7.10 | - |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | A | 0.658 | 0.351 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | B | 0.693 | 0.427 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | C | 0.871 | 0.359 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | CLK | 0.740 | - | 0.0000 | - | 0.00 | - |

With the kept orders (commit 99844ad):

| OPL cell | kit cell | net | OPL wiring (fF) | kit wiring (fF) | OPL diffusion (um2) | kit diffusion (um2) | OPL perimeter (um) | kit perimeter (um) |
|---|---|---|---:|---:|---:|---:|---:|---:|
| ovtri_oplinv_1 | sg13g2_inv_1 | Y | 0.827 | 0.465 | 0.6772 | 0.6324 | 5.16 | 5.08 |
| ovtri_oplinv_1 | sg13g2_inv_1 | n1 | 0.377 | - | 0.6808 | - | 4.80 | - |
| ovtri_oplinv_1 | sg13g2_inv_1 | A | 0.570 | 0.361 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplinv_1 | sg13g2_inv_1 | CLK | 1.111 | - | 0.0000 | - | 0.00 | - |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | Y | 1.529 | 0.874 | 1.2944 | 0.9814 | 10.24 | 7.56 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | n1 | 0.688 | - | 0.9842 | - | 7.10 | - |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | A | 0.870 | 0.351 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | B | 0.693 | 0.427 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | C | 0.660 | 0.359 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | CLK | 0.772 | - | 0.0000 | - | 0.00 | - |

The kept inverter carries less on Y (0.827 against 0.858 fF of wiring, 0.68 against 0.93 um2 of diffusion) and on A, and more on its foot node and on CLK, whose two gate columns are now joined by a poly jumper in the channel (1.111 against 0.570 fF). The kept NOR3 carries more on Y (1.529 against 1.439 fF, 1.29 against 0.96 um2) and on A, and less on C. It is faster all the same, because its held outputs sag less (design review row O2). Less layout capacitance on the OPL nets was the aim of the study, and on Y of the NOR3 it was not the result.

## Diffusion orders

`make order-study` (`ovtri.orders`) lists every string of each island's devices in which neighbouring devices share a diffusion net, with the device list of the description, so the circuit and the CDL stay the same. Each pair of NMOS and PMOS orders counts once with its mirror image, and both sides (a as found, b mirrored) are drawn, because the generator packs from the left edge and does not draw a mirror image as the mirror of the drawing (today's inverter is 6 sites, its mirror image 7). Every drawing the generator accepts is drawn by Magic, extracted by `signoff extract` in its own run folder and run on the speed bench at typ_1p20V_25C, with the kit chain beside it. The order whose chain settles soonest with every held output at 0.7 VDD or more is kept, and a tie keeps today's order.

The study ran at 60 ps, the CI step of the warm sweep on the first orders. The tables were written by `python3 -m ovtri.orders --step 60 --jobs 7 --out /tmp/os1/build/orders ovtri_oplinv_1 ovtri_oplnor3_1 (commit a60284d, 2026-12-20, x86_64 with 8 cores)` and are copied here unchanged, less the rows of refused drawings.

### ovtri_oplinv_1 at 60 ps

4 orders, 8 drawings, all drawn, extracted and timed.

| variant | NMOS order | PMOS order | sites | Y wiring (fF) | Y diffusion (um2) | foot wiring (fF) | foot diffusion (um2) | settled (ps) | slides' (ps) | lowest held (VDD) | note |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1a | VSS CLK n1 A Y | VDD A Y CLK VDD | 8 | 0.827 | 0.6772 | 0.377 | 0.6808 | 655.5 | 608.6 | 0.822 | kept |
| 1b | Y A n1 CLK VSS | VDD CLK Y A VDD | 7 | 0.880 | 0.6772 | 0.367 | 0.5328 | 658.8 | 611.2 | 0.813 |  |
| 2a | VSS CLK n1 A Y | VDD CLK Y A VDD | 7 | 0.830 | 1.4724 | 0.365 | 0.6808 | 667.7 | 608.9 | 0.801 |  |
| 2b | Y A n1 CLK VSS | VDD A Y CLK VDD | 6 | 0.858 | 0.9348 | 0.363 | 0.5328 | 665.3 | 609.0 | 0.789 | today's |
| 3a | VSS CLK n1 A Y | Y A VDD CLK Y | 8 | 0.896 | 1.0132 | 0.377 | 0.6808 | 658.5 | 609.7 | 0.830 |  |
| 3b | Y A n1 CLK VSS | Y CLK VDD A Y | 7 | 0.955 | 1.0132 | 0.367 | 0.5328 | 662.3 | 612.4 | 0.820 |  |
| 4a | VSS CLK n1 A Y | Y CLK VDD A Y | 7 | 1.001 | 1.0132 | 0.365 | 0.6808 | 667.4 | 609.1 | 0.797 |  |
| 4b | Y A n1 CLK VSS | Y A VDD CLK Y | 6 | 0.974 | 1.0132 | 0.364 | 0.5328 | 666.8 | 609.6 | 0.797 |  |

### ovtri_oplnor3_1 at 60 ps

48 orders, 96 drawings, 17 drawn, extracted and timed. The generator refused the other 79 (1b, 2a, 2b, 3a, 3b, 5a, 5b, 6a, 6b, 7a, 7b, 8a, 8b, 9a, 9b, 11a, 11b, 12b, 13a, 13b, 14a, 14b, 15a, 15b, 16a, 16b, 17a, 17b, 18b, 19a, 19b, 20b, 21a, 21b, 22a, 22b, 23a, 23b, 24a, 24b, 25a, 25b, 27a, 27b, 28b, 29a, 29b, 30a, 30b, 31a, 31b, 32a, 32b, 33a, 33b, 35a, 35b, 36a, 36b, 37a, 37b, 38a, 38b, 39a, 39b, 40a, 40b, 41a, 41b, 43b, 44a, 44b, 45a, 46a, 46b, 47a, 47b, 48a, 48b), every one with "needs two channel jumpers at x, and the channel holds one".

| variant | NMOS order | PMOS order | sites | Y wiring (fF) | Y diffusion (um2) | foot wiring (fF) | foot diffusion (um2) | settled (ps) | slides' (ps) | lowest held (VDD) | note |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1a | VSS CLK n1 A Y B n1 C Y | VDD A p1 B p2 C Y CLK VDD | 10 | 1.152 | 0.9584 | 0.676 | 0.9620 | 718.7 | 615.7 | 0.840 |  |
| 4a | VSS CLK n1 A Y B n1 C Y | Y CLK VDD A p1 B p2 C Y | 9 | 1.485 | 1.2944 | 0.666 | 0.9620 | 728.7 | 617.1 | 0.837 |  |
| 4b | Y C n1 B Y A n1 CLK VSS | Y C p2 B p1 A VDD CLK Y | 9 | 1.529 | 1.2944 | 0.688 | 0.9842 | 709.0 | 621.5 | 0.865 | kept |
| 10a | VSS CLK n1 A Y C n1 B Y | VDD CLK Y C p2 B p1 A VDD | 10 | 1.359 | 2.2912 | 0.676 | 0.9620 | 758.7 | 629.2 | 0.816 |  |
| 10b | Y B n1 C Y A n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | 10 | 1.332 | 1.4624 | 0.671 | 0.8140 | 741.2 | 628.0 | 0.828 |  |
| 12a | VSS CLK n1 A Y C n1 B Y | Y CLK VDD A p1 B p2 C Y | 10 | 1.579 | 1.2944 | 0.676 | 0.9620 | 729.1 | 616.8 | 0.839 |  |
| 18a | VSS CLK n1 B Y A n1 C Y | VDD CLK Y C p2 B p1 A VDD | 9 | 1.294 | 1.2160 | 0.669 | 0.9620 | 738.4 | 618.8 | 0.820 |  |
| 20a | VSS CLK n1 B Y A n1 C Y | Y CLK VDD A p1 B p2 C Y | 9 | 1.493 | 1.2944 | 0.669 | 0.9620 | 734.5 | 623.7 | 0.839 |  |
| 26a | VSS CLK n1 B Y C n1 A Y | VDD CLK Y C p2 B p1 A VDD | 9 | 1.362 | 1.2160 | 0.669 | 0.9620 | 764.9 | 625.5 | 0.783 |  |
| 26b | Y A n1 C Y B n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | 10 | 1.803 | 1.4624 | 0.764 | 1.3394 | 770.4 | 625.8 | 0.786 |  |
| 28a | VSS CLK n1 B Y C n1 A Y | Y CLK VDD A p1 B p2 C Y | 9 | 1.421 | 1.2944 | 0.669 | 0.9620 | 753.8 | 628.2 | 0.809 |  |
| 34a | VSS CLK n1 C Y A n1 B Y | VDD CLK Y C p2 B p1 A VDD | 10 | 1.397 | 1.7536 | 0.676 | 0.9620 | 761.6 | 629.6 | 0.810 |  |
| 34b | Y B n1 A Y C n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | 10 | 1.402 | 0.9584 | 0.670 | 0.8140 | 754.0 | 626.5 | 0.807 |  |
| 42a | VSS CLK n1 C Y B n1 A Y | VDD CLK Y C p2 B p1 A VDD | 9 | 1.305 | 1.7536 | 0.665 | 0.9620 | 767.1 | 626.7 | 0.787 |  |
| 42b | Y A n1 B Y C n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | 9 | 1.439 | 0.9584 | 0.688 | 0.9842 | 763.1 | 623.5 | 0.777 | today's |
| 43a | VSS CLK n1 C Y B n1 A Y | Y C p2 B p1 A VDD CLK Y | 10 | 1.445 | 1.2944 | 0.678 | 0.9620 | 721.9 | 621.6 | 0.847 |  |
| 45b | Y A n1 B Y C n1 CLK VSS | p1 B p2 C Y CLK VDD A p1 | 9 | 1.389 | 0.9584 | 0.692 | 0.9842 | 737.7 | 628.3 | 0.828 |  |

The inverter keeps variant 1a, whose chain settles 9.8 ps sooner than today's (655.5 against 665.3 ps). It is 8 sites against 6 and uses a CLK jumper (design review row O1). The NOR3 keeps variant 4b, 54.1 ps sooner (709.0 against 763.1 ps) in the same 9 sites. Both kept cells passed drc, abutment, lvs, pex, lef, original, rebuilt and logic in `signoff run`, and the guard-rule check, with no change to the CDL.

Once the kept cells had moved the CI step to 45 ps, the study was run again at 45 ps on the kept cells (`python3 -m ovtri.orders --step 45 --jobs 5 --out /tmp/sw2/build/orders45 ovtri_oplinv_1 ovtri_oplnor3_1 (commit 99844ad, 2026-12-20, x86_64 with 8 cores)`). It keeps the same two orders: the inverter's 1a at 508.7 ps against 512.4 ps for the next (3a, 8 sites) and 515.8 ps for the best 7-site order (1b), and the NOR3's 4b at 581.6 ps against 582.4 ps for 1a (10 sites). At 45 ps the first NOR3 order (42b) settles at 639.6 ps and the first inverter order (2b) at 521.9 ps.

## Area

| cell | sites | area (um2) | nearest kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|
| ovtri_oplinv_1 | 8 | 19.35 | sg13g2_inv_1 | 5.44 | 3.56 |
| ovtri_oplnor3_1 | 9 | 21.77 | sg13g2_nor3_1 | 9.07 | 2.40 |

Our areas are the `area_um2` figures of the `signoff run` at commit 21fd55e. The kept inverter order costs two sites, 14.52 um2 before. The kit areas are the SIZE of each cell in the kit's LEF (sg13g2_stdcell.lef), 1.44 and 2.40 um wide by 3.78 um, read on 2026-12-20. Our row is 5.04 um high because of the guard rings.

## Checks of the figures

Two figures of the speed bench are held to a second calculation in `tests/test_speed.py`, at typ_1p20V_25C and the CI step, within 20 %. The results below come from the test's own functions, called on commit 21fd55e on 2026-12-20.

| figure | second calculation | result |
|---|---|---|
| kit inverter chain delay | sum of ten FO4 stage delays from the kit's typical Liberty, alternating fall and rise, slews carried stage to stage, load four A pins with their extracted wiring | 623.1 and 636.1 ps simulated against 656.0 and 663.8 ps (ratio 0.95 and 0.96) |
| OPL inverter chain, slides' delay | nine steps plus one FO4 fall of ovtri_oplinv_1, simulated alone with CLK rising, its A held high by a copy of itself that also drives three twins | 63.7 ps past the nine steps against 62.4 ps (ratio 1.02) |

At FO4 the kit inverter's rise and fall differ by less than 2 % in its Liberty, so an exchanged edge cannot move the chain's figure. The test checks instead that every stage's output edge follows the Liberty's order.

The two figures of `ovtri.parasitics` are held to calculations of their own in `tests/test_parasitics.py`, on the netlists of every `make test`.

| figure | second calculation | tolerance |
|---|---|---|
| wiring capacitance of Y and n1 of ovtri_oplnor3_1, and of Y and A of ovtri_oplinv_1 | the charge that ngspice draws when that net alone is stepped by 1 V in the netlist with its devices removed, every other net held at 0 V | 1 % |
| diffusion area and perimeter of every net of both OPL cells | the area and perimeter of the source/drain Activ (Activ less GatPoly) of that net in the GDS, as the guard-rule check finds it | 0.0001 um2 and um |

On commit 99844ad the charge of Y of ovtri_oplnor3_1 was 1.529 fC against 1.529 fF read, and every diffusion figure agreed with the GDS to the fourth decimal.
