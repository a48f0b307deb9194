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

CI runs one step for every chain and corner, 45 ps, the largest step that any chain needs at slow_1p08V_125C to keep its held outputs at 0.7 VDD (the sweep below). These figures are from `signoff run signoff/ovtri.toml` in the `.ci/run` of a fresh clone of commit 7051723 on 2026-12-20 (x86_64, 4 of 8 cores).

| corner | chain | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | kit delay (ps) | kit energy (fJ) | speedup |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 508.7 | 468.7 | 0.810 | 116.4 | 636.1 | 106.5 | 1.25 |
| typ_1p20V_25C | nor3 | 582.4 | 482.8 | 0.822 | 149.2 | 1433.8 | 129.0 | 2.46 |
| slow_1p08V_125C | inv | 596.7 | 517.6 | 0.704 | 99.2 | 998.0 | 83.8 | 1.67 |
| slow_1p08V_125C | nor3 | 771.9 | 567.1 | 0.717 | 127.1 | 2262.1 | 102.3 | 2.93 |
| fast_1p32V_m40C | inv | 488.8 | 452.8 | 0.817 | 140.4 | 421.4 | 133.1 | 0.86 |
| fast_1p32V_m40C | nor3 | 535.0 | 459.6 | 0.832 | 179.9 | 916.9 | 161.5 | 1.71 |

Every held output stays above our floor of 0.7 VDD, with the least margin in the inverter chain at slow_1p08V_125C (0.704 VDD). The inverter chain is slower than the kit's at fast_1p32V_m40C only, because an ideal step of 45 ps, sized for slow_1p08V_125C, is longer than the inverter's own FO4 delay there, so its own speedup row fails at that corner and stands in `signoff/pending` with these figures. The step of a real phase chain of ovtri_clkdly_1 cells shrinks with the corner, which the ideal phases do not. Chains on the extracted phase chain come with the rest of the core.

The NOR3 rows are of the order that the order rule keeps (variant 1a, below). Against the order before it (variant 4b, signoff run at commit 21fd55e) its chain settles at about the same time at typ_1p20V_25C (582.4 against 581.6 ps), 40.6 ps sooner at slow_1p08V_125C (771.9 against 812.5 ps) and 5.7 ps later at fast_1p32V_m40C (535.0 against 529.3 ps), and draws 10 to 12 % less energy at every corner. The inverter is unchanged.

## Sweep

`make speed-sweep` runs every corner at steps of 0 to 70 ps in 5 ps steps, outside CI. For each chain the sweep picks the least step at which every held output stays at or above 0.7 VDD, our own floor, and gives the same figures at the least step that holds VDD/2, the specification's floor. At the VDD/2 floor the held outputs sit at 0.52 to 0.53 VDD, the next gate's switching point (design review P2), so we do not quote those speedups.

The tables below were written by `python3 -m ovtri.speed sweep --jobs 4 --out build/speed --last 70 --extracted /work/main/build/extracted --corner typ_1p20V_25C --corner slow_1p08V_125C --corner fast_1p32V_m40C (commit ae1868e, 2026-12-20, x86_64 with 8 cores)` on the diffusion orders that the order rule keeps and are copied here unchanged.

### Least step holding 0.7 VDD (own design floor)

| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | kit settled (ps) | speedup |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 30 | 384.4 | 336.7 | 0.722 | 121.35 | 636.2 | 1.65 |
| typ_1p20V_25C | nor3 | 30 | 494.3 | 364.2 | 0.732 | 155.80 | 1433.5 | 2.90 |
| slow_1p08V_125C | inv | 45 | 596.7 | 517.6 | 0.704 | 99.23 | 998.0 | 1.67 |
| slow_1p08V_125C | nor3 | 45 | 771.9 | 567.1 | 0.717 | 127.09 | 2262.1 | 2.93 |
| fast_1p32V_m40C | inv | 20 | 259.4 | 225.4 | 0.709 | 148.94 | 421.5 | 1.63 |
| fast_1p32V_m40C | nor3 | 20 | 341.0 | 246.4 | 0.704 | 193.89 | 916.6 | 2.69 |

### Least step holding 0.5 VDD (specification floor)

| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | kit settled (ps) | speedup |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 0 | 359.1 | 226.1 | 0.519 | 141.03 | 636.2 | 1.77 |
| typ_1p20V_25C | nor3 | 0 | 508.1 | 172.0 | 0.525 | 181.44 | 1433.0 | 2.82 |
| slow_1p08V_125C | inv | 0 | 586.9 | 380.1 | 0.519 | 113.59 | 998.0 | 1.70 |
| slow_1p08V_125C | nor3 | 0 | 831.2 | 298.0 | 0.528 | 145.70 | 2261.1 | 2.72 |
| fast_1p32V_m40C | inv | 0 | 232.8 | 147.4 | 0.521 | 177.07 | 421.5 | 1.81 |
| fast_1p32V_m40C | nor3 | 0 | 338.7 | 127.1 | 0.518 | 230.45 | 916.4 | 2.71 |

### Every step

| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | speedup |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 0 | 359.1 | 226.1 | 0.519 | 141.03 | 1.77 |
| typ_1p20V_25C | inv | 5 | 355.2 | 231.6 | 0.520 | 138.34 | 1.79 |
| typ_1p20V_25C | inv | 10 | 350.9 | 236.2 | 0.525 | 134.76 | 1.81 |
| typ_1p20V_25C | inv | 15 | 349.6 | 248.0 | 0.540 | 131.00 | 1.82 |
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
| typ_1p20V_25C | inv | 70 | 755.0 | 697.3 | 0.824 | 115.20 | 0.84 |
| typ_1p20V_25C | nor3 | 0 | 508.1 | 172.0 | 0.525 | 181.44 | 2.82 |
| typ_1p20V_25C | nor3 | 5 | 513.0 | 217.7 | 0.527 | 177.55 | 2.79 |
| typ_1p20V_25C | nor3 | 10 | 509.2 | 256.2 | 0.538 | 173.02 | 2.81 |
| typ_1p20V_25C | nor3 | 15 | 501.3 | 283.6 | 0.563 | 168.33 | 2.86 |
| typ_1p20V_25C | nor3 | 20 | 493.0 | 307.7 | 0.607 | 163.75 | 2.91 |
| typ_1p20V_25C | nor3 | 25 | 489.1 | 333.7 | 0.667 | 159.48 | 2.93 |
| typ_1p20V_25C | nor3 | 30 | 494.3 | 364.2 | 0.732 | 155.80 | 2.90 |
| typ_1p20V_25C | nor3 | 35 | 512.7 | 400.2 | 0.780 | 152.87 | 2.80 |
| typ_1p20V_25C | nor3 | 40 | 543.6 | 440.4 | 0.807 | 150.72 | 2.64 |
| typ_1p20V_25C | nor3 | 45 | 582.4 | 482.8 | 0.822 | 149.20 | 2.46 |
| typ_1p20V_25C | nor3 | 50 | 625.6 | 526.4 | 0.831 | 148.14 | 2.29 |
| typ_1p20V_25C | nor3 | 55 | 671.4 | 570.5 | 0.836 | 147.42 | 2.14 |
| typ_1p20V_25C | nor3 | 60 | 718.7 | 615.7 | 0.840 | 146.94 | 2.00 |
| typ_1p20V_25C | nor3 | 65 | 767.0 | 662.3 | 0.842 | 146.65 | 1.87 |
| typ_1p20V_25C | nor3 | 70 | 815.8 | 710.1 | 0.844 | 146.48 | 1.76 |
| slow_1p08V_125C | inv | 0 | 586.9 | 380.1 | 0.519 | 113.59 | 1.70 |
| slow_1p08V_125C | inv | 5 | 583.3 | 385.5 | 0.519 | 112.69 | 1.71 |
| slow_1p08V_125C | inv | 10 | 578.6 | 389.8 | 0.521 | 111.09 | 1.73 |
| slow_1p08V_125C | inv | 15 | 573.9 | 394.0 | 0.524 | 109.30 | 1.74 |
| slow_1p08V_125C | inv | 20 | 570.2 | 401.2 | 0.530 | 107.49 | 1.75 |
| slow_1p08V_125C | inv | 25 | 568.2 | 414.4 | 0.543 | 105.74 | 1.76 |
| slow_1p08V_125C | inv | 30 | 569.0 | 433.6 | 0.565 | 104.10 | 1.75 |
| slow_1p08V_125C | inv | 35 | 573.0 | 457.3 | 0.600 | 102.45 | 1.74 |
| slow_1p08V_125C | inv | 40 | 581.4 | 485.1 | 0.649 | 100.80 | 1.72 |
| slow_1p08V_125C | inv | 45 | 596.7 | 517.6 | 0.704 | 99.23 | 1.67 |
| slow_1p08V_125C | inv | 50 | 621.6 | 555.3 | 0.750 | 97.85 | 1.61 |
| slow_1p08V_125C | inv | 55 | 655.9 | 596.8 | 0.783 | 96.71 | 1.52 |
| slow_1p08V_125C | inv | 60 | 696.5 | 640.4 | 0.804 | 95.80 | 1.43 |
| slow_1p08V_125C | inv | 65 | 740.9 | 685.1 | 0.817 | 95.10 | 1.35 |
| slow_1p08V_125C | inv | 70 | 787.5 | 730.3 | 0.825 | 94.56 | 1.27 |
| slow_1p08V_125C | nor3 | 0 | 831.2 | 298.0 | 0.528 | 145.70 | 2.72 |
| slow_1p08V_125C | nor3 | 5 | 834.0 | 345.9 | 0.529 | 144.05 | 2.71 |
| slow_1p08V_125C | nor3 | 10 | 831.2 | 387.1 | 0.532 | 142.03 | 2.72 |
| slow_1p08V_125C | nor3 | 15 | 823.5 | 422.8 | 0.540 | 139.89 | 2.75 |
| slow_1p08V_125C | nor3 | 20 | 812.5 | 449.6 | 0.552 | 137.66 | 2.78 |
| slow_1p08V_125C | nor3 | 25 | 799.8 | 472.1 | 0.573 | 135.40 | 2.83 |
| slow_1p08V_125C | nor3 | 30 | 787.6 | 493.4 | 0.600 | 133.22 | 2.87 |
| slow_1p08V_125C | nor3 | 35 | 777.5 | 515.3 | 0.635 | 131.06 | 2.91 |
| slow_1p08V_125C | nor3 | 40 | 771.7 | 539.6 | 0.675 | 129.00 | 2.93 |
| slow_1p08V_125C | nor3 | 45 | 771.9 | 567.1 | 0.717 | 127.09 | 2.93 |
| slow_1p08V_125C | nor3 | 50 | 779.8 | 598.5 | 0.757 | 125.38 | 2.90 |
| slow_1p08V_125C | nor3 | 55 | 796.6 | 633.5 | 0.788 | 123.94 | 2.84 |
| slow_1p08V_125C | nor3 | 60 | 822.4 | 671.8 | 0.810 | 122.75 | 2.75 |
| slow_1p08V_125C | nor3 | 65 | 855.3 | 712.3 | 0.825 | 121.80 | 2.65 |
| slow_1p08V_125C | nor3 | 70 | 893.3 | 754.4 | 0.835 | 121.04 | 2.53 |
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
| fast_1p32V_m40C | nor3 | 0 | 338.7 | 127.1 | 0.518 | 230.45 | 2.71 |
| fast_1p32V_m40C | nor3 | 5 | 339.4 | 162.8 | 0.525 | 220.65 | 2.70 |
| fast_1p32V_m40C | nor3 | 10 | 336.7 | 189.8 | 0.551 | 210.61 | 2.72 |
| fast_1p32V_m40C | nor3 | 15 | 335.1 | 216.1 | 0.613 | 201.48 | 2.74 |
| fast_1p32V_m40C | nor3 | 20 | 341.0 | 246.4 | 0.704 | 193.89 | 2.69 |
| fast_1p32V_m40C | nor3 | 25 | 362.8 | 283.6 | 0.772 | 188.25 | 2.53 |
| fast_1p32V_m40C | nor3 | 30 | 398.2 | 324.9 | 0.805 | 184.50 | 2.30 |
| fast_1p32V_m40C | nor3 | 35 | 440.9 | 368.3 | 0.820 | 182.14 | 2.08 |
| fast_1p32V_m40C | nor3 | 40 | 487.1 | 412.9 | 0.828 | 180.71 | 1.88 |
| fast_1p32V_m40C | nor3 | 45 | 535.0 | 459.6 | 0.832 | 179.92 | 1.71 |
| fast_1p32V_m40C | nor3 | 50 | 583.8 | 506.6 | 0.835 | 179.53 | 1.57 |
| fast_1p32V_m40C | nor3 | 55 | 633.1 | 553.4 | 0.836 | 179.39 | 1.45 |
| fast_1p32V_m40C | nor3 | 60 | 682.7 | 598.6 | 0.837 | 179.37 | 1.34 |
| fast_1p32V_m40C | nor3 | 65 | 732.4 | 641.6 | 0.837 | 179.41 | 1.25 |
| fast_1p32V_m40C | nor3 | 70 | 782.3 | 686.0 | 0.838 | 179.45 | 1.17 |

The CI step is 45 ps, the largest 0.7 VDD step of any chain at slow_1p08V_125C.

## What the warm bench and the diffusion orders gained

Four sweeps, each by `make speed-sweep` over the same steps and corners, give the least step that holds 0.7 VDD and the speedup there. The first ran on a cold bench and the first diffusion orders (commit 648f377), the second on the warm bench and the same cells (commit 62dba29), the third on the warm bench and the orders that settled soonest at typ_1p20V_25C (commit 99844ad), and the fourth on the orders of the order rule (commit ae1868e, the tables above), which changed the NOR3 only.

| corner | chain | cold, first orders: step (ps) | speedup | warm, first orders: step (ps) | speedup | warm, soonest at tt: step (ps) | speedup | warm, order rule: step (ps) | speedup |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | inv | 40 | 1.32 | 40 | 1.33 | 30 | 1.65 | 30 | 1.65 |
| typ_1p20V_25C | nor3 | 45 | 2.21 | 40 | 2.35 | 30 | 2.79 | 30 | 2.90 |
| slow_1p08V_125C | inv | 60 | 1.36 | 60 | 1.36 | 45 | 1.67 | 45 | 1.67 |
| slow_1p08V_125C | nor3 | 65 | 2.29 | 60 | 2.39 | 45 | 2.78 | 45 | 2.93 |
| fast_1p32V_m40C | inv | 30 | 1.20 | 25 | 1.36 | 20 | 1.63 | 20 | 1.63 |
| fast_1p32V_m40C | nor3 | 30 | 2.09 | 30 | 2.12 | 25 | 2.47 | 20 | 2.69 |

The warm evaluation alone moved the NOR3 chain at typ_1p20V_25C from 45 to 40 ps and from 2.21 to 2.35, and the CI step from 65 to 60 ps. The orders that settled soonest took every chain 5 to 15 ps lower and the CI step to 45 ps. The NOR3 order of the rule raised its speedup at the least step at every corner and lowered its step at fast_1p32V_m40C to 20 ps. The CI step stays at 45 ps, which the inverter needs at slow_1p08V_125C.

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

With the orders that settled soonest at typ_1p20V_25C (commit 99844ad):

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

The inverter of 99844ad carries less on Y (0.827 against 0.858 fF of wiring, 0.68 against 0.93 um2 of diffusion) and on A, and more on its foot node and on CLK, whose two gate columns are now joined by a poly jumper in the channel (1.111 against 0.570 fF). The NOR3 of 99844ad (variant 4b) carries more on Y (1.529 against 1.439 fF, 1.29 against 0.96 um2) and on A, and less on C. It is faster all the same, because its held outputs sag less (design review row O2). Less layout capacitance on the OPL nets was the aim of the study, and on Y of the NOR3 it was not the result.

With the NOR3 order of the order rule (commit ae1868e, variant 1a; the inverter is unchanged):

| OPL cell | kit cell | net | OPL wiring (fF) | kit wiring (fF) | OPL diffusion (um2) | kit diffusion (um2) | OPL perimeter (um) | kit perimeter (um) |
|---|---|---|---:|---:|---:|---:|---:|---:|
| ovtri_oplnor3_1 | sg13g2_nor3_1 | Y | 1.152 | 0.874 | 0.9584 | 0.9814 | 7.40 | 7.56 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | n1 | 0.676 | - | 0.9620 | - | 7.04 | - |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | A | 0.665 | 0.351 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | B | 0.852 | 0.427 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | C | 0.756 | 0.359 | 0.0000 | 0.0000 | 0.00 | 0.00 |
| ovtri_oplnor3_1 | sg13g2_nor3_1 | CLK | 1.259 | - | 0.0000 | - | 0.00 | - |

The NOR3 of the order rule carries the least Y wiring of the three NOR3 orders (1.152 fF, against 1.529 fF for variant 4b and 1.439 fF for the first order) and the first order's Y diffusion (0.96 um2). Its CLK gates are joined by a channel jumper, as the inverter's are, so CLK carries 1.259 fF of wiring against 0.772 fF.

## Diffusion orders

`make order-study` (`ovtri.orders`) lists every string of each island's devices in which neighbouring devices share a diffusion net, with the device list of the description, so the circuit and the CDL stay the same. Each pair of NMOS and PMOS orders counts once with its mirror image, and both sides (a as found, b mirrored) are drawn, because the generator packs from the left edge and does not draw a mirror image as the mirror of the drawing (the inverter's variant 2b is 6 sites, its mirror image 2a 7). Every drawing the generator accepts is drawn by Magic and extracted by `signoff extract` in its own run folder. Its CLK pin is measured by charge over swing at typ_1p20V_25C, with A high and the other inputs low, at the least slew and load of the delay grid, as the mean of both CLK edges. Its chain runs on the speed bench at typ_1p20V_25C and slow_1p08V_125C at the CI step, with the kit chain beside it.

The order rule keeps the order with the fewest sites among the orders whose held outputs stay at 0.7 VDD or more and whose settled delay is within 3 % of the fastest such order at both corners, and among those the one with the least CLK capacitance, because every site and every femtofarad on CLK is paid again in the phase driver. A full tie keeps today's order.

The study ran at 45 ps. The tables were written by `python3 -m ovtri.orders --step 45 --jobs 4 --out build/orders ovtri_oplinv_1 ovtri_oplnor3_1 (commit 7051723, 2026-12-20, x86_64 with 8 cores)` in a fresh clone and are copied here unchanged, less the rows of refused drawings. A run of the same study on commit c05e614 gave the same figures in every row.

### ovtri_oplinv_1 at 45 ps

4 orders, each with its mirror image (sides a and b), 8 drawings tried, 8 drawn, extracted and timed on the speed bench at typ_1p20V_25C and slow_1p08V_125C and a phase step of 45 ps.

The fastest orders that hold 0.7 VDD settle in 508.7 ps at typ_1p20V_25C and 596.7 ps at slow_1p08V_125C. Variant 1a is kept, with 8 sites and 5.14 fF on CLK: the fewest sites within 3% of the fastest at every corner, and then the least CLK capacitance.

| variant | NMOS order | PMOS order | sites | area (um2) | CLK (fF) | Y wiring (fF) | Y diffusion (um2) | foot wiring (fF) | foot diffusion (um2) | settled typ_1p20V_25C (ps) | lowest held typ_1p20V_25C (VDD) | settled slow_1p08V_125C (ps) | lowest held slow_1p08V_125C (VDD) | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1a | VSS CLK n1 A Y | VDD A Y CLK VDD | 8 | 19.35 | 5.14 | 0.827 | 0.6772 | 0.377 | 0.6808 | 508.7 | 0.810 | 596.7 | 0.704 | today's, kept |
| 1b | Y A n1 CLK VSS | VDD CLK Y A VDD | 7 | 16.93 | 4.62 | 0.880 | 0.6772 | 0.367 | 0.5328 | 515.8 | 0.791 | 654.3 | 0.636 | under 0.7 VDD |
| 2a | VSS CLK n1 A Y | VDD CLK Y A VDD | 7 | 16.93 | 4.41 | 0.830 | 1.4724 | 0.365 | 0.6808 | 524.3 | 0.778 | 674.4 | 0.612 | under 0.7 VDD |
| 2b | Y A n1 CLK VSS | VDD A Y CLK VDD | 6 | 14.52 | 4.40 | 0.858 | 0.9348 | 0.363 | 0.5328 | 521.9 | 0.764 | 670.7 | 0.600 | under 0.7 VDD |
| 3a | VSS CLK n1 A Y | Y A VDD CLK Y | 8 | 19.35 | 5.14 | 0.896 | 1.0132 | 0.377 | 0.6808 | 512.4 | 0.816 | 613.8 | 0.697 | under 0.7 VDD |
| 3b | Y A n1 CLK VSS | Y CLK VDD A Y | 7 | 16.93 | 4.62 | 0.955 | 1.0132 | 0.367 | 0.5328 | 520.7 | 0.793 | 677.1 | 0.628 | under 0.7 VDD |
| 4a | VSS CLK n1 A Y | Y CLK VDD A Y | 7 | 16.93 | 4.49 | 1.001 | 1.0132 | 0.365 | 0.6808 | 523.9 | 0.773 | 672.3 | 0.608 | under 0.7 VDD |
| 4b | Y A n1 CLK VSS | Y A VDD CLK Y | 6 | 14.52 | 4.47 | 0.974 | 1.0132 | 0.364 | 0.5328 | 523.6 | 0.772 | 675.5 | 0.606 | under 0.7 VDD |

### ovtri_oplnor3_1 at 45 ps

48 orders, each with its mirror image (sides a and b), 96 drawings tried, 17 drawn, extracted and timed on the speed bench at typ_1p20V_25C and slow_1p08V_125C and a phase step of 45 ps.

The fastest orders that hold 0.7 VDD settle in 581.6 ps at typ_1p20V_25C and 771.9 ps at slow_1p08V_125C. Variant 1a is kept, with 10 sites and 5.28 fF on CLK: the fewest sites within 3% of the fastest at every corner, and then the least CLK capacitance.

| variant | NMOS order | PMOS order | sites | area (um2) | CLK (fF) | Y wiring (fF) | Y diffusion (um2) | foot wiring (fF) | foot diffusion (um2) | settled typ_1p20V_25C (ps) | lowest held typ_1p20V_25C (VDD) | settled slow_1p08V_125C (ps) | lowest held slow_1p08V_125C (VDD) | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1a | VSS CLK n1 A Y B n1 C Y | VDD A p1 B p2 C Y CLK VDD | 10 | 24.19 | 5.28 | 1.152 | 0.9584 | 0.676 | 0.9620 | 582.4 | 0.822 | 771.9 | 0.717 | today's, kept |
| 4a | VSS CLK n1 A Y B n1 C Y | Y CLK VDD A p1 B p2 C Y | 9 | 21.77 | 4.48 | 1.485 | 1.2944 | 0.666 | 0.9620 | 596.0 | 0.815 | 816.8 | 0.695 | under 0.7 VDD |
| 4b | Y C n1 B Y A n1 CLK VSS | Y C p2 B p1 A VDD CLK Y | 9 | 21.77 | 4.64 | 1.529 | 1.2944 | 0.688 | 0.9842 | 581.6 | 0.841 | 812.5 | 0.715 | over 3% from the fastest |
| 10a | VSS CLK n1 A Y C n1 B Y | VDD CLK Y C p2 B p1 A VDD | 10 | 24.19 | 4.40 | 1.359 | 2.2912 | 0.676 | 0.9620 | 643.8 | 0.775 | 968.9 | 0.629 | under 0.7 VDD |
| 10b | Y B n1 C Y A n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | 10 | 24.19 | 4.49 | 1.332 | 1.4624 | 0.671 | 0.8140 | 623.8 | 0.790 | 924.4 | 0.644 | under 0.7 VDD |
| 12a | VSS CLK n1 A Y C n1 B Y | Y CLK VDD A p1 B p2 C Y | 10 | 24.19 | 4.48 | 1.579 | 1.2944 | 0.676 | 0.9620 | 595.8 | 0.818 | 811.8 | 0.704 | over 3% from the fastest |
| 18a | VSS CLK n1 B Y A n1 C Y | VDD CLK Y C p2 B p1 A VDD | 9 | 21.77 | 4.42 | 1.294 | 1.2160 | 0.669 | 0.9620 | 608.9 | 0.793 | 855.3 | 0.663 | under 0.7 VDD |
| 20a | VSS CLK n1 B Y A n1 C Y | Y CLK VDD A p1 B p2 C Y | 9 | 21.77 | 4.49 | 1.493 | 1.2944 | 0.669 | 0.9620 | 611.0 | 0.808 | 884.2 | 0.670 | under 0.7 VDD |
| 26a | VSS CLK n1 B Y C n1 A Y | VDD CLK Y C p2 B p1 A VDD | 9 | 21.77 | 4.42 | 1.362 | 1.2160 | 0.669 | 0.9620 | 643.9 | 0.745 | 942.2 | 0.611 | under 0.7 VDD |
| 26b | Y A n1 C Y B n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | 10 | 24.19 | 4.48 | 1.803 | 1.4624 | 0.764 | 1.3394 | 649.7 | 0.749 | 953.5 | 0.615 | under 0.7 VDD |
| 28a | VSS CLK n1 B Y C n1 A Y | Y CLK VDD A p1 B p2 C Y | 9 | 21.77 | 4.49 | 1.421 | 1.2944 | 0.669 | 0.9620 | 636.4 | 0.769 | 945.2 | 0.625 | under 0.7 VDD |
| 34a | VSS CLK n1 C Y A n1 B Y | VDD CLK Y C p2 B p1 A VDD | 10 | 24.19 | 4.40 | 1.397 | 1.7536 | 0.676 | 0.9620 | 647.7 | 0.767 | 975.4 | 0.624 | under 0.7 VDD |
| 34b | Y B n1 A Y C n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | 10 | 24.19 | 4.56 | 1.402 | 0.9584 | 0.670 | 0.8140 | 635.4 | 0.768 | 937.8 | 0.629 | under 0.7 VDD |
| 42a | VSS CLK n1 C Y B n1 A Y | VDD CLK Y C p2 B p1 A VDD | 9 | 21.77 | 4.40 | 1.305 | 1.7536 | 0.665 | 0.9620 | 648.3 | 0.748 | 959.8 | 0.610 | under 0.7 VDD |
| 42b | Y A n1 B Y C n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | 9 | 21.77 | 4.56 | 1.439 | 0.9584 | 0.688 | 0.9842 | 639.6 | 0.741 | 925.9 | 0.610 | under 0.7 VDD |
| 43a | VSS CLK n1 C Y B n1 A Y | Y C p2 B p1 A VDD CLK Y | 10 | 24.19 | 5.28 | 1.445 | 1.2944 | 0.678 | 0.9620 | 592.4 | 0.822 | 824.4 | 0.696 | under 0.7 VDD |
| 45b | Y A n1 B Y C n1 CLK VSS | p1 B p2 C Y CLK VDD A p1 | 9 | 21.77 | 4.75 | 1.389 | 0.9584 | 0.692 | 0.9842 | 619.7 | 0.789 | 909.8 | 0.645 | under 0.7 VDD |

The generator refused the other 79 NOR3 drawings (1b, 2a, 2b, 3a, 3b, 5a, 5b, 6a, 6b, 7a, 7b, 8a, 8b, 9a, 9b, 11a, 11b, 12b, 13a, 13b, 14a, 14b, 15a, 15b, 16a, 16b, 17a, 17b, 18b, 19a, 19b, 20b, 21a, 21b, 22a, 22b, 23a, 23b, 24a, 24b, 25a, 25b, 27a, 27b, 28b, 29a, 29b, 30a, 30b, 31a, 31b, 32a, 32b, 33a, 33b, 35a, 35b, 36a, 36b, 37a, 37b, 38a, 38b, 39a, 39b, 40a, 40b, 41a, 41b, 43b, 44a, 44b, 45a, 46a, 46b, 47a, 47b, 48a, 48b), every one for needing two channel jumpers at one x.

The rule keeps the inverter's variant 1a in 8 sites. Every 6- and 7-site order holds 0.764 to 0.793 VDD at typ_1p20V_25C, and all but 2a settle within 3 % of 1a there, but each sags to 0.600 to 0.636 VDD at slow_1p08V_125C, under the floor. A smaller inverter therefore needs a longer step than 45 ps at slow_1p08V_125C, or a phase chain whose step grows at that corner (the first order, 2b, held 0.7 VDD there only from 60 ps in the sweep of commit 62dba29). The rule takes the NOR3 from variant 4b (9 sites) to 1a (10 sites). Variant 4b is the fastest at typ_1p20V_25C (581.6 ps against 582.4 ps) but settles 5.3 % after 1a at slow_1p08V_125C (812.5 against 771.9 ps), Of the other orders within 3 % of 4b at typ_1p20V_25C, 4a and 43a sag under 0.7 VDD at slow_1p08V_125C and 12a settles 5.2 % after 1a there. Variant 1a is the only order within 3 % at both corners, so its wider cell and its 5.28 fF on CLK (against 4.64 fF) are kept (design review rows F3 and O3). Both kept cells pass drc, abutment, lvs, pex, lef, original, rebuilt and logic in `signoff run`, and the guard-rule check, with no change to the CDL.

The first study (commit a60284d) ran at 60 ps at typ_1p20V_25C alone and kept the order that settled soonest, which took the inverter from variant 2b (6 sites) to 1a (8 sites) for 9.8 ps (1.5 %) of settled delay, and the NOR3 from the first order (42b) to 4b in the same 9 sites (design review rows O1 and O2).

## Area

| cell | sites | area (um2) | CLK (fF) | nearest kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| ovtri_oplinv_1 | 8 | 19.35 | 5.14 | sg13g2_inv_1 | 5.44 | 3.56 |
| ovtri_oplnor3_1 | 10 | 24.19 | 5.28 | sg13g2_nor3_1 | 9.07 | 2.67 |

Our areas are the `area_um2` figures of the `signoff run` in the `.ci/run` of a fresh clone of commit 7051723, and the CLK capacitance is the order study's. Before the order rule the NOR3 took 9 sites (21.77 um2, 2.40 times the kit cell, 4.64 fF on CLK), and before the first order study the inverter took 6 sites (14.52 um2, 2.67 times, 4.40 fF on CLK by the study's measure). The kit areas are the SIZE of each cell in the kit's LEF (sg13g2_stdcell.lef), 1.44 and 2.40 um wide by 3.78 um, read on 2026-12-20. Our row is 5.04 um high because of the guard rings. The area against the kit cells stands in `signoff/pending` (`plan:study:order_area`).

## Checks of the figures

Two figures of the speed bench are held to a second calculation in `tests/test_speed.py`, at typ_1p20V_25C and the CI step, within 20 %. The results below come from the test's own functions, called on commit 21fd55e on 2026-12-20.

| figure | second calculation | result |
|---|---|---|
| kit inverter chain delay | sum of ten FO4 stage delays from the kit's typical Liberty, alternating fall and rise, slews carried stage to stage, load four A pins with their extracted wiring | 623.1 and 636.1 ps simulated against 656.0 and 663.8 ps (ratio 0.95 and 0.96) |
| OPL inverter chain, slides' delay | nine steps plus one FO4 fall of ovtri_oplinv_1, simulated alone with CLK rising, its A held high by a copy of itself that also drives three twins | 63.7 ps past the nine steps against 62.4 ps (ratio 1.02) |

At FO4 the kit inverter's rise and fall differ by less than 2 % in its Liberty, so an exchanged edge cannot move the chain's figure. The test checks instead that every stage's output edge follows the Liberty's order.

The order study's CLK capacitance (charge over swing at the least slew and load of the grid, A high, the mean of both CLK edges) is held in `tests/test_orders.py` to the CLK capacitance that the characteriser writes into the typical Liberty (the mean over every swept run of the grid), within 2 %. For the inverter at commit 7051723 the study gives 5.14 fF and the Liberty 5.15 fF.

The two figures of `ovtri.parasitics` are held to calculations of their own in `tests/test_parasitics.py`, on the netlists of every `make test`.

| figure | second calculation | tolerance |
|---|---|---|
| wiring capacitance of Y and n1 of ovtri_oplnor3_1, and of Y and A of ovtri_oplinv_1 | the charge that ngspice draws when that net alone is stepped by 1 V in the netlist with its devices removed, every other net held at 0 V | 1 % |
| diffusion area and perimeter of every net of both OPL cells | the area and perimeter of the source/drain Activ (Activ less GatPoly) of that net in the GDS, as the guard-rule check finds it | 0.0001 um2 and um |

On commit 99844ad the charge of Y of ovtri_oplnor3_1 was 1.529 fC against 1.529 fF read, and every diffusion figure agreed with the GDS to the fourth decimal.
