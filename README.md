# gimlet-vref

gimlet-vref sizes sub-1 V, MOS-only voltage references of the Kuijk type from equations and signs them off on open process kits. The core is the modified Kuijk core of Ria, Catania, Bruschi and Piotto, "A Low-Power CMOS Bandgap Voltage Reference for Supply Voltages Down to 0.5 V" (Section 2.2): two weak-inversion nMOS devices with their gates at VREF, a PTAT resistor RT between their sources and equal resistors R1 = R2 to ground, so that VREF = VGS1 + (R / RT) UT ln N (Eq. 6). We add a native cascode in each drain, which keeps drain-induced barrier lowering out of VREF. A Kirchhoff solver on device models fitted to each kit sizes the core. The first block is the SKY130 core cell, drawn from rectangles with gdstk and checked through DRC, LVS and extraction. Around it the SKY130 reference block closes the loop at schematic level with the paper's switched-capacitor CDS integrator, sized from our own gm/ID tables, and with the paper's start-up comparator and charge pump; its layout comes later. The SG13G2 core cell follows at schematic level.

## Set-up

```
make signoff    # builds every netlist and layout from source, then runs `signoff run` on every configuration
make test       # unit tests of the sizing, writers, checks and comparisons
```

Both make their own virtual environment in build/venv on first use (Python 3.11, packages from pyproject.toml, all served from PyPI). The tools come with the machine: ngspice 45, Magic, netgen, KLayout, and `signoff`, the machine's sign-off command, which the project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, the list of what is not met or not built yet.

| Target | What it does |
|---|---|
| `make handsize` | prints a hand calculation of the core from single-device ngspice runs |
| `make netlists` | rewrites the committed cell netlists in cells/KIT/ from designs/KIT.toml, for SKY130 and SG13G2 |
| `make layout` | writes build/gds/vref_core.gds |
| `make check-layout` | our own layout check: the guard ring must be one closed loop around the core |
| `make size` | sizes the core from the fits, then the SKY130 block around it from the gm/ID tables and its start-up from ngspice sweeps, and rewrites designs/KIT.toml and docs/sizing/sky130.md |
| `make check-size` | sizes into build/ and fails when the result differs from the committed design files or sizing report |
| `make tables` | builds the gm/ID tables alone into build/gmid (`make size` builds its own into build/size/sky130) |
| `make agreement` | solves both cores of both kits and compares them with an ngspice study bench of the same network |
| `make study` | the same, and rewrites docs/study/KIT.md with its plots |
| `make curvature` | compares the solver's curvature of VREF at 27 C with a hand calculation from the fitted parameters, on the committed designs of both kits, and fails when they differ by more than a factor of 1.4 |
| `make second-calc` | compares the solver's VREF and branch current with the core bench, and the sizing's supply current, loop time constant and PSRR with the block's benches, of the last sign-off run |
| `make dead-start` | patches the start-up off in a copy (tests/faults/startup_disabled.patch) and runs the release bench at every corner |
| `make mc` | runs 300 mismatch samples of the extracted SKY130 core bench at tt and fails when their spread is over 0.5 % or more than 25 % from the solver's prediction |
| `make fit` | sweeps single devices on both kits in ngspice, runs the SKY130 matching Monte Carlo, and rewrites fits/KIT.toml and docs/study/fit_KIT.md |
| `make check-fits` | refits into build/ and fails when the result differs from the committed fits or study pages |
| `make fit-check` | compares the fitted n, alpha and sigma with ngspice operating points, and the line sensitivity predicted from sigma with the last sign-off run |
| `make loop` | runs the block's benches in their long forms at every corner and writes designs/sky130.loop.toml, the loop's time constant, landing and start residual that the short forms are set from (after `make size` changes the block) |
| `make long` | runs every block bench at tt in its short and long forms and fails when a short-form figure differs from its twin by more than a tenth of its row's margin |
| `make budget` | prints the CI budget from the bottom up, every run of every configuration priced from docs/budget/costs.toml, and fails when the stages add up to more than 52 minutes on 2 cores |
| `make period-cost` | measures what one clock period of the SKY130 vref_top schematic costs ngspice, and what each option and cell adds |
| `make speed` | prints the time of the calls that the sizing repeats; it gates nothing |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.0 to 1.8 V on SKY130, 1.0 to 1.5 V on SG13G2, nominal 1.2 V |
| VSS | ground | substrate and core ground |
| CLK | input | system clock, 100 kHz, VDD swing, duty cycle 40 to 60 % (vref_top only) |
| VREF | output | reference voltage, about 0.62 V on SKY130 and 0.37 V on SG13G2. The SKY130 block's figures hold with VREF loaded by its hold capacitor alone. VREF sinks no more than the follower's sink current (0.229 uA at tt, 0.158 uA at ss, 1.0 V and -20 C, docs/sizing/sky130.md), so a load must not return more than that into it |
| VCAS | input of the core | cascode gate bias, the follower's gate about 0.25 V above VREF (vref_core on SG13G2 only) |
| V1, V2 | outputs of the core | resistor tops that the amplifier holds equal (vref_core only) |

Inside vref_top the start-up joins at BP (the pMOS mirror diode) and ZF (the follower's gate and CF's output plate), and takes the phases P1 and P2.

## Core solver

gimlet_vref/core.py writes the Kirchhoff equations of the core with an ideal amplifier (V1 = V2), for the plain diode-connected core of the paper's Figure 1b and for our modified core with its cascodes. It solves them with scipy from a closed-form start at 27 C and continues in temperature over 0 to 80 C and -20 to 85 C. A temperature with no valid solution stops the run with an error that names the device, the voltage that went under zero and the temperature; a sweep that fails part way names the range it solved and the ranges where it found no solution. Every temperature where M1 or M2 has less than 4 UT across it is flagged.

The devices follow the core fit of fits/KIT.toml, which is Eq. 2 carried into moderate inversion by the EKV interpolation, with n, its slope against VSB, nb, a square term of the body effect (nb2, on nfet_01v8_lvt only), Vth and sigma fitted at each temperature, IS from the power law of the Eq. 2 fit, and the input devices fitted over VDS from 0.1 to 0.8 V (docs/study/fit_KIT.md). With the gm/ID anchor of each temperature as IS, a linear body term and the whole VDS range, the solver's VREF was half as curved as ngspice's on SKY130 (docs/study/curvature.md, R21). The single Eq. 2 fit with temperature-free n and nb put the SKY130 core's PTAT voltage 2 to 10 % off ngspice and its TC null at the end of the range, so the solver does not use it. The resistors follow the resistor fit of the same file.

`make size` runs gimlet_vref/core_sizing.py, which reads designs/KIT.targets.toml (branch current, devices, and N on SG13G2), sets RT for the branch current at 27 C and R for a zero first derivative of VREF there, rounds both to whole segments of one length, and writes designs/KIT.toml. On SKY130 the targets hold a spread aim instead of N and the unit, and the sizing picks them for it (see Core mismatch). It prints the sizing for N from 2 to 8 with beta from Eq. 11 and Eq. 12 beside the paper's 0.05 to 0.15, which gates nothing.

`make agreement` builds the same networks in ngspice with a behavioural amplifier stand-in clamped to 0..VDD, nodesets on every node from the solver and reltol 1e-6, and sweeps temperature in 1 C steps. VREF at 27 C must agree within 3 %, the TC null within 10 C and the box TC over each range within 20 % (our own bound), beta from Eq. 11 must agree with an AC run within 15 %, and the solver's line sensitivity must agree with a DC sweep of VDD within a factor of 1.5, both with the fitted sigma and with each device's local sigma, (d ln ID / d VDS) / (d ln ID / d VGS) from ngspice runs of the device at its solved bias (gimlet_vref/fit_check.py). A miss fails the run unless signoff/pending names it, and a met figure that the list still names also fails. These are the figures of `make agreement` at tt on this commit (box TC in ppm/C):

| Kit | Core | VREF at 27 C, solver and ngspice | TC null, solver and ngspice | Box TC 0 to 80 C, solver and ngspice | Box TC -20 to 85 C, solver and ngspice | beta, Eq. 11 and AC | Line, solver (fitted sigma; local sigma) and ngspice |
|---|---|---|---|---|---|---|---|
| SKY130 | modified | 0.6185 V, 0.6163 V | 28.9 C, 31.9 C | 36.6, 37.8 | 38.2, 52.8 (missed, -27.6 %) | 0.1316, 0.1283 | 0.206; 0.325; 0.276 mV/V |
| SKY130 | plain | 0.6178 V, 0.6164 V | 20.3 C, 21.9 C | 53.2, 58.3 | 46.7, 51.3 | | |
| SG13G2 | modified | 0.3658 V, 0.3643 V | 15.0 C, 6.1 C | 46.2, 36.6 (missed, +26.0 %) | 41.3, 31.7 (missed, +30.2 %) | 0.1105, 0.1106 | 0.331; 0.401; 0.379 mV/V |
| SG13G2 | plain | 0.3567 V, 0.3553 V | 0 and -20 C, 0 and -20 C (range ends) | 1198, 1277 | 1111, 1170 | | |

The SKY130 solver agrees with the bench above 27 C and misses below it: from 27 to -20 C its VREF rises 2.48 mV where the bench's rises 3.40 mV, because the fitted PTAT voltage at the bench's bias falls 0.20 mV further from 27 to -20 C than the bench's, and R/RT = 4 multiplies that (docs/study/curvature.md). On SG13G2 the box TC is set mostly by the slope, since the curvature is small (-0.61 uV/K2 at 27 C in the solver), so a slope error of a few uV/K moves it by a third. The misses stand on signoff/pending under gimlet:solver:agreement_sky130 and gimlet:solver:agreement_sg13g2. docs/study/sky130.md and docs/study/sg13g2.md show VREF against temperature for both cores with and without the VDS term, the saturation flags, beta against N and the solver's speed against an ngspice sweep of R/RT.

`make curvature` compares the solver's d2VREF/dT2 at 27 C with a hand calculation from the fitted parameters (gimlet_vref/curvature.py): 1.606 against 1.586 uV/K2 on SKY130 and -0.610 against -0.680 uV/K2 on SG13G2, within the factor of 1.4 that it holds. The hand calculation reads the same fit, so it checks the solver's network and algebra, not the fit; the fit against ngspice is what the box TC rows check.

The VDS term of Eq. 2 matters on the SG13G2 plain core, where M2 falls to 1.6 UT at 85 C and VREF falls by about 40 mV from 27 to 85 C. tests/faults/vds_term_dropped.patch drops it from the solver. tests/test_vds_fault.py asserts that the clean solver flags M2 there and that the patched solver then misses the plain core's TC null, and the same patch is a `[[fault]]` of signoff/vref_sg13g2.toml on `make agreement`. On SKY130 the plain core stays saturated, with at least 6.5 UT across M2 (docs/study/sky130.md).

## Core mismatch

Mismatch of the core's own devices reaches VREF through the PTAT term, multiplied by about 1 + R/RT, and the integrator's correlated double sampling cannot remove it. With 10/1 um input units, a 300-sample run of the core bench gave 2.67 % sigma/mean (design review R15).

`make fit` takes the SKY130 Pelgrom coefficients from fixed-seed Monte Carlo runs of single devices, 200 samples of each geometry with seed 7 (gimlet_vref/matching.py, docs/study/fit_sky130.md). In the pair convention, sigma of the difference of two equal devices = A / sqrt(W L), they are:

| Device | Coefficient | Measured | Model card |
|---|---|---|---|
| nfet_01v8_lvt | AVT | 7.58 mV um | 7.72 mV um |
| nfet_01v8_lvt | Abeta | 0.127 %um | no term; follows the threshold through the mobility |
| nfet_03v3_nvt | AVT | 10.96 mV um | 11.62 mV um |
| res_xhigh_po_0p69 | AR | 6.52 %um | 6.56 %um |
| res_xhigh_po_1p41 | AR | 6.36 %um | 6.56 %um |

A coefficient more than 15 % from its model-card figure stops `make fit`.

gimlet_vref/spread.py perturbs the solved core at 27 C by each device's threshold shift, M1's and M2's current-factor error and each resistor's ratio error in turn, and sums the terms' shares of sigma(VREF) from the coefficients. On a weak-inversion core without DIBL, tests/test_spread.py holds these offset gains to their closed forms, for example dVREF/dVth1 = 1 + R/RT + 1/ln N. For every N from 2 to 8 and unit lengths of 2 and 4 um, `make size` takes the narrowest one-finger unit that meets the aim of designs/sky130.targets.toml, 0.45 % sigma/mean at tt, 10 % under the 0.5 % bound. It keeps M1's inversion coefficient under 0.1, places the even N on the layout generator's common-centroid row, rounds RT and R to the whole segments of the least cell area, and keeps the least cell within 9000 um2 of the block's 15000 um2. It printed this trade-off table in the `make size` run that wrote the design of commit acb924f:

| N | Unit W/L (um) | Unit area (um2) | IC of M1 | Resistors (%) | sigma/mean (%) | Cell area (um2) | Note |
|---|---|---|---|---|---|---|---|
| 2 to 5 | | | | 0.204 to 0.327 | | | W over 80 um |
| 6 | 60/4 | 240 | 0.038 | 0.193 | 0.450 | 7777 | |
| 7 | 48/4 | 192 | 0.047 | 0.186 | 0.449 | | odd N has no common-centroid row |
| 8 | 41/4 | 164 | 0.055 | 0.180 | 0.447 | 6323 | chosen |

L = 2 um needs W over 80 um at every N. The resistors' column is their share alone, which does not fall with W. The core uses the 1.41 um wide resistor, whose four times the body area for the same resistance halves that share. When the first N = 8 design (45/4 um units, up to commit b287a7c) was sized, with the coefficients measured before our runs took the kit's start-up file (AR 6.94 %um on the 0.69 um segment), the share on res_xhigh_po_0p69 ran from 0.39 to 0.73 %, and no N reached the aim on that segment with W up to 80 um. On its whole segments the chosen core predicts 2.762 mV, 0.446 % of VREF (the table's 0.447 % takes R and RT before they are rounded to segments). M1's threshold gives 2.39 mV of it, RT 0.94 mV, M2's threshold 0.70 mV, R2 0.69 mV and R1 0.29 mV. Every other term is under 0.08 mV.

| Run | Samples | sigma/mean of VREF at tt |
|---|---|---|
| Solver (`make size`) | | 0.446 % |
| `make mc`, extracted core | 300 | 0.469 % (mean 0.6166 V, sigma 2.89 mV) |
| `signoff run signoff/vref_sky130.toml`, row core_spread | 30 | 0.487 % |

The two runs were made on commit f286e79, whose design, netlists and benches are those of this commit. `make mc` fails when the 300-sample figure is over the sizing's 0.5 % bound or the prediction lies more than 25 % from it. Here the prediction is 0.95 times the measured figure. The stretch row core_spread bounds the 30-sample figure by the specification's 1 %.

## SKY130 core

The core uses N = 8 and nfet_01v8_lvt input units of W/L = 41/4 um, one finger each. The cascodes are native nfet_03v3_nvt fingers of 10/0.8 um with their gates at VREF, one for M1 and one for each unit of M2. Each cascode has its drain on VDD and its source on M1's drain (D1) or M2's (D2). R1, R2 and RT are res_xhigh_po_1p41 segments 61.25 um long, RT = 3 and R = 12 segments. `make size` writes this into designs/sky130.toml, with the TC null at 28.9 C. `make handsize` is a hand calculation of the same segments from diode-connected kit sweeps and gives 0.6154 V and 0.2179 uA (on commit d08ba83), against the solver's 0.6185 V and 0.2199 uA. The two VREF figures lie 0.50 % apart, just past the 0.5 % that tests/test_handsize.py allows, and that test stays in as a listed miss (xfail). The netlist writes one instance for each finger, because the kit's mismatch model draws one threshold shift for each instance and `m=` on an instance does not scale it.

The layout places M1 and M2 common-centroid in one row (dummy, four M2 units, M1, four M2 units, dummy) with substrate tap columns at both ends of the row and on either side of M1, because the fingers are too wide for the strips above and below the row to reach their middle. The cascodes stand in a column beside the row, C1 in the middle and four C2 fingers above and four below it, with a VDD line over their drains. R1, R2 and RT are interdigitated in one column of 27 segments below the row, R1 and R2 alternating with RT in the middle, and a p+ guard ring tied to VSS goes around all of it. The layout generator draws the resistors in up to four side-by-side columns and keeps the count that gives the least cell, here one.

benches/core.sp runs the core with an amplifier stand-in in the deck, a transconductor into 1 kOhm with a gain of 1e5 about 0.6 V and no clamp. It prints VREF, the branch current, the headroom of the cascodes and input devices, the line sensitivity over vdd_lo to vdd_hi and the box TC over -20 to 85 C. A point of any analysis with VREF within 10 mV of a rail, or V1 or V2 outside the supply, prints an error and no figure, and signoff voids that run.

### Figures

The core bench on the extracted vref_core (parasitics "rc") gave these figures in `signoff run signoff/vref_sky130.toml` on commit f286e79. Line sensitivity is taken over 1.0 to 1.8 V, and the box TC over -20 to 85 C at the corner's supply.

| Corner | VREF | Branch current | Line | TC | Cascode VDS | M1, M2 VDS |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0.616 V | 0.219 uA | 0.28 mV/V | 53 ppm/C | 506 mV | 396 mV |
| ss_cold (1.0 V, -20 C) | 0.632 V | | 0.29 mV/V | 55 ppm/C | 372 mV | 369 mV |
| ff_hot (1.8 V, 85 C) | 0.609 V | | 0.27 mV/V | 51 ppm/C | 1012 mV | 440 mV |

The solver predicts 0.6185 V and 0.2199 uA at tt, 0.33 % and 0.45 % over the bench (`make second-calc`, which fails beyond 5 %). The cell measures 70.21 x 90.06 um (`make layout`), 6323 um2 in signoff's area figure. The sizing draws every candidate that it places to take its area, and tests/test_layout_check.py bounds the rectangles drawn for the largest candidate at 5000 (4597 on commit d08ba83). The time of that call is not tested. `make speed` prints it and gates nothing (11.1 ms, the least of five calls, on commit 457ec4b on an 8-core host shared with other runs).

## SG13G2 core

SG13G2 has no native or low-threshold device, so the cascodes are sg13_lv_nmos like the input pair. With their gates at VREF they would leave M1 and M2 almost no drain-source voltage. Both cascode gates therefore go to the port VCAS, which the block will take from the follower's gate, about 0.25 V above VREF. M1 and M2 then keep about 0.25 V plus the difference between their VGS and the cascodes' VGS, or some 220 mV. The input devices are 10/4 um a unit (M2 = 4 units), the cascodes 10/8 um, and R1, R2 and RT are rppd segments 0.5 um wide and 40.15 um long, with RT = 8 and R = 39 segments. No whole-segment ratio up to 8 segments of RT comes within 0.5 % of the solved R/RT of 4.923, so the sizing takes the nearest, 39/8 = 4.875, which lies 0.97 % under it and puts the design's TC null at 15.0 C. `make size` writes this into designs/sg13g2.toml. The cell has a schematic only, signed off by signoff/vref_sg13g2.toml.

benches/core_vcas.sp is the core bench for a core with a VCAS port. It has the same amplifier stand-in, reltol and rail check as benches/core.sp, with the transconductor's offset at 0.37 V, and it drives VCAS from a behavioural source at min(VDD, VREF + 0.25 V). The core also has a state with no current in it, so the deck sets nodesets near the running operating point. In 30 mismatch samples at tt (`signoff sim signoff/vref_sg13g2.toml core --corner tt --schematic --samples 30`, commit b4e620c, on the earlier segments, RT = 1 and R = 5 of 322.55 um) no sample left its operating point.

### Figures

The core bench on the schematic gave these figures in `signoff run signoff/vref_sg13g2.toml` on commit f286e79. Line sensitivity is taken over 1.0 to 1.5 V, and the box TC over -20 to 85 C at the corner's supply.

| Corner | VREF | Branch current | Line | TC | Cascode VDS | M1, M2 VDS |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0.364 V | 0.247 uA | 0.38 mV/V | 32 ppm/C | 736 mV | 224 mV |
| ss_cold (1.0 V, -20 C) | 0.395 V | | 0.32 mV/V | 67 ppm/C | 570 mV | 229 mV |
| ff_hot (1.5 V, 85 C) | 0.336 V | | 0.44 mV/V | 30 ppm/C | 991 mV | 220 mV |

The TC null moves with the process corner, which costs 67 ppm/C at ss_cold against 32 ppm/C at tt.

## SKY130 reference block

vref_top closes the core's loop with the two-stage CDS integrator of "A Low-Power CMOS Bandgap Voltage Reference for Supply Voltages Down to 0.5 V" (Section 3, Figure 6). vref_integrator holds A1 with its CDS capacitor CT, the hold capacitor CH that keeps A1's offset between phases, A2 with its feedback capacitor CF, and I3, the self-biased stage that makes V_inv. The sampling capacitor CS takes V1 in phase 1 and V2 in phase 2, so a difference between the resistor tops is integrated on CF once a period. vref_clockgen makes the two non-overlapping phases from CLK with cross-coupled NOR gates. A native nfet_03v3_nvt follower, its drain cascoded, drives VREF and a 1.4 pF hold capacitor from CF's output node ZF. Every cell is plain SPICE of kit devices, written by `make netlists` from designs/sky130.toml.

| Cell | Contents |
|---|---|
| vref_integrator | A1 (2 units), A2 and I3 (1 unit each), nfet_01v8 3/1 um inputs with pfet_01v8_lvt 8/4 um current-source loads; switches S1 to S8 and the dummies of S3, S5 and S7; CS 2.2 pF, CT 0.7 pF, CH 0.35 pF, CF 0.7 pF of cap_mim_m3_1 |
| vref_clockgen | NOR non-overlap generator of low-threshold devices, phases and their complements for the switches |
| vref_startup | the comparator of M5 (40 fingers of pfet_01v8_lvt 0.42/20 um in series, gates at VSS) and M6 (nfet_01v8_lvt 1/8 um, gate at VREF) with two inverters, a second copy of M5 switched into an nMOS mirror that feeds the pMOS mirror diode, one load unit switched onto ZF, and a 0.05 pF pump C_SU with its gates |
| vref_top | vref_core, vref_integrator, vref_clockgen, vref_startup, the replica bias branch, the follower with its cascode and sink, and the hold capacitor |

The loads mirror the core's PTAT current from a replica branch, a copy of M1 (41/4 um) with its gate at VREF and its own copy of R1 in five 147 um segments, with the pMOS mirror diode in its drain. No pMOS sits in a core drain (design review R11). The stage inputs have the regular threshold, which puts their trip point near 0.55 V at ss_cold and 1.0 V. A pMOS switch conducts well there and an nMOS switch does not, so the six switches at the trip point (S3 to S8) are pfet_01v8_lvt alone, while S1 and S2 on the core's nodes are transmission gates. S3 and S7 on X1 and S5 on X2 each carry a dummy 1.5 times their width, turned on by the opposite edge, against their charge injection.

### Sizing

`make size` builds the gm/ID tables into build/size/sky130/gmid from 63 ngspice sweeps (`make tables` builds the same into build/gmid). They hold gm/ID, ID/W, gm/gds, Cgg and VGS against VGS at tt 27 C, ss -20 C and ff 85 C, for nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt at lengths of 1, 2 and 4 um and several widths, and for nfet_03v3_nvt at its binned lengths of 0.5, 0.6 and 0.8 um. For the switch devices, nfet_01v8_lvt and pfet_01v8_lvt at 0.35 um, they hold the on-conductance against node voltage at 1.0 V. gimlet_vref/gmid.py looks them up in the manner of pygmid's look_up, and a query outside a swept range, a missing table or a garbled raw file is an error.

gimlet_vref/integrator.py then picks the stage inputs and loads, the mirror ratios, each switch's width inside its window, the capacitors, the follower and the clock, and writes them into designs/sky130.toml with the predicted operating point of every node at each corner, temperature and supply. docs/sizing/sky130.md is its report, with the branch table, the stage choice, the loop figures and every switch's window. The sizing stops with an error that names the budget when k reaches 1, the total at ff is over 3 uA, the follower cannot reach its output at 1.0 V and -20 C on ss, a core device or cascode has under 4 UT at 1.0 V at any corner, or a switch window is empty. The main choices are:

| Figure | Value |
|---|---|
| clock | 100 kHz, 50 % duty, 40 % in the ss_cold runs |
| per-cycle loop gain k at tt | 0.303 |
| loop time constant, tt and the longest (ff_hot) | 2.77 and 2.80 periods |
| long-form settle length (`make long`), ten time constants stretched by 1.5 and two periods | 44 periods |
| predicted supply current at 1.2 V and 27 C, tt and ff | 1.475 and 1.772 uA |
| open-loop dVREF/dVDD with CF's charge held | 16.11 mV/V |
| capacitor area | 3101 um2 |
| non-overlap time over the corners | 1.1 to 4.4 ns |

### Start-up

The all-zero state has VREF at 0 V, no core current and, because the mirrors take their current from the replica, no bias in the integrator either. vref_startup follows Section 3.1 and Figure 7 of the paper. M5, a long pMOS with its gate at VSS, sets the comparator's threshold current, and M6 compares VREF against it. Two inverters make the decision sharp (SU high while VREF is under the threshold). While SU is high, a second copy of M5's bias is mirrored into the pMOS mirror diode, so the stages and the follower sink get a bias before the core carries any current (design review R12). One load unit of that mirror pulls the follower gate up, and the pump C_SU, charged to VDD in phase 1 and shared onto CF's ZF plate in phase 2, lifts ZF whether or not A2 is biased yet. Above the threshold every one of them is switched off by regular-threshold switches 1 um long, and only M5's own current is left, 1.7 to 39 nA over the corners and supply ends.

`python -m gimlet_vref.startup sky130`, the last step of `make size`, sweeps VREF on the start-up cell and a copy of the mirror diode at every corner, at -20 and 85 C and at 1.0 and 1.8 V, and picks M6's length. The threshold must lie above the release level, the VREF at which the replica carries as much current as the feed gave the diode, and under VREF less 50 mV (R14). The chosen 1/8 um M6 keeps at least 97 mV on either side (ss_cold, -20 C, 1.8 V). docs/sizing/sky130.md gives the whole table, with the core current at release and the start-up's own current at each point.

### Benches

Seven benches run on the vref_top schematic at tt (1.2 V, 27 C), ss_cold (1.0 V, -20 C) and ff_hot (1.8 V, 85 C). They are `command` benches: gimlet_vref/bench.py writes each deck from the corner's header, the netlist and the run's parameters, runs ngspice on one thread, and takes the figures from the waveform that ngspice writes with wrdata (gimlet_vref/waves.py). The settle, temp, supply and psrr benches are clocked runs of one deck, benches/settle.sp. The line, startup and release benches ramp VDD from 0 V in 20 us with no initial condition, so a block that does not start fails them (R4).

| Bench | What it runs | Figures |
|---|---|---|
| settle | a clocked run from the predicted closed-loop point | settle.vref_v (mean of the last period), settle.drift_uv (change of the period mean over the last four periods), the core's cascode and M1, M2 VDS, the loop's decay in periods, and the landing and start residual that `make loop` reads |
| temp | one clocked run at each of -20, 0, 27, 50 and 85 C at the run's supply | temp.tc_ppm, the worst drift of the five runs, VREF at each temperature |
| supply | the temp bench's run at 1.2 V and 27 C, then the mean of I(VDD) over its last four whole periods, clocks included | supply.idd_ua and the drift over those four periods |
| line | VDD ramps to 1.0 V, waits the start-up's 30 periods and holds, then steps in 10 us to 1.2, 1.4, 1.6 and 1.8 V and holds at each | line.vref_dev_pct (1.0 against 1.2 V), line.line_mv_per_v ((max - min) over the five, divided by 0.8 V), the worst drift, and line.level_pct, the worst difference from the predicted operating point at the same supply |
| startup | VDD ramps to the corner's supply, then the start-up's 30 periods and a hold | startup.t_start_us (ramp start to the last entry into 1 % of the settled VREF), the drift and the level against the prediction |
| release | VDD ramps to 1.0 V while bench switches hold VREF and ZF at 0 V, which let go 3 periods after the ramp; the start-up's 30 periods and a hold follow | release.vref_v, its drift and its level against the prediction |
| psrr | the settle run goes on into 1 ms of a 10 mV, 1 kHz sine on VDD | psrr.psrr_db from the 1 kHz component of VREF less its quiet twin, against that of VDD, and the drift before the sine |

Every bench in CI is a short form. A clocked run starts from the predicted closed-loop point: the sizing's ideal-amplifier point with VREF moved by the loop's landing and ZF by the landing over the follower's gain. The closed loop lands 0.9 to 4.5 mV below the ideal-amplifier point, most at ff_hot, and `make loop` measures that landing at every point where a clocked bench runs. A Monte Carlo sample first finds its own ideal-amplifier point in two operating points with a bench source that holds VREF through ZF, and starts there plus the nominal landing. A settle or hold then lasts until the residual that the loop's measured time constant predicts from its start is under a tenth of the 50 uV drift goal, and the drift is read over the four periods after that. The time constant and the start residual at each point come from designs/sky130.loop.toml, which `make loop` writes from long-form runs at every corner and commits; the start of a sample may be 3 mV (the worst of the 30 samples started 2.35 mV out). A run that starts further out than its length allows, as under the R1 fault, goes on in a second run from the state of every `.ic` node at the end of its settle periods, for as long as the residual left there needs (up to three times), so that no figure is read early and the first periods are not simulated twice. Each hold of the line bench takes the time constant measured at its own supply, and its first hold and those of the startup and release benches start from the residual measured after the start-up's 30 periods, doubled.

Runs that are the same simulation are shared between the benches of one sign-off run. A clocked run is named by a hash of its header (without comments, with the run's temperature), its netlist (without comments) and its deck, and the first bench that needs it runs it under a lock while the others wait and read its waveform. The settle run at a corner's own supply and temperature goes on into the psrr sine, so the settle and psrr benches share it, and the temp bench's run at 1.2 V and 27 C is the supply run at every corner. The temp bench never runs on into the sine, because the R1 fault's sign-off runs that bench alone and would pay for it. The short form's quiet twin for the psrr bench is the last settled period before the sine, repeated. ss_cold's settle run at 1.0 V is its own corner run.

The decks use the trapezoidal rule at reltol 5e-5. On the schematic at tt it takes 147 time points a period against Gear's 202 and moved the settled VREF by 27 uV (`make period-cost`, docs/review.md under R23). A run is bounded by 300 time points a period. A bench whose loop ends with VREF or ZF on a rail, or V1 or V2 outside the supply, prints an error and no figure.

`make long` runs every bench at tt in its short form and again in its long form (GIMLET_BENCH_FORM=long: the 44-period settle of the first sign-off runs, from the ideal-amplifier point, and the psrr bench's quiet twin as a run of its own), and prints each short-form figure beside its long-form twin (gimlet_vref/long_form.py, build/long/table.md). A figure read by a row must agree within a tenth of that row's margin at tt, for example 0.1 x (150 - 61.1) ppm/C for tc_box. A Monte Carlo sample's figures are held only by the rows with samples, vref_spread here, whose margin is taken at the sizing's predicted spread. `make long` on commit 3ef26ea passed with all 55 gated figures within their bounds (289 compared, the 30 samples included). The tightest are the drift figures, which the long runs settle to 0.1 to 0.2 uV and the short ones stop near 2 to 3.5 uV by design:

| Figure | Where | Short form | Long form | Difference | Bound | Row |
|---|---|---|---|---|---|---|
| temp.tc_ppm | tt_vdd_1.2 | 61.0959 | 61.0544 | 0.0416 | 8.89 | tc_box |
| supply.idd_ua | tt_temp_27_vdd_1.2 | 1.45802 | 1.45803 | -7.28e-06 | 0.154 | supply_current |
| line.vref_dev_pct | tt | 0.0476148 | 0.0476471 | -3.23e-05 | 0.0952 | vref_low_supply |
| line.line_mv_per_v | tt | 0.561484 | 0.561441 | 4.36e-05 | 0.244 | line_regulation |
| psrr.psrr_db | tt | 57.3383 | 57.201 | 0.137 | 1.72 | psrr_1k |
| startup.t_start_us | tt | 149.531 | 149.532 | -0.0012 | 35 | startup_time |
| settle.vref_v | tt | 0.614295 | 0.614297 | -1.4e-06 | 0.00034 | vref_spread at 0.446 % spread |
| settle.drift_uv | tt | 3.47568 | 0.212106 | 3.26 | 4.98 | settle_drift |
| temp.drift_uv | tt_vdd_1.2 | 3.47539 | 0.226591 | 3.25 | 4.98 | temp_drift |
| line.drift_uv | tt | 1.99349 | 0.203692 | 1.79 | 4.98 | line_drift |
| line.level_pct | tt | 0.337354 | 0.337451 | -9.68e-05 | 0.0663 | line_level |
| settle.decay_periods | tt | 3.221 | 3.26429 | -0.0433 | 0.674 | loop_decay |
| settle.casc_vds_mv | tt | 508.088 | 508.087 | 0.000874 | 19.1 | block_cascode_vds |

signoff/vref_sky130.toml binds tc_box to temp.tc_ppm, supply_current to supply.idd_ua, vref_low_supply and line_regulation to the line bench, psrr_1k to psrr.psrr_db, startup_time to startup.t_start_us, and vref_spread to settle.vref_v over 30 mismatch samples. vref_top has no layout yet, so these rows are held on the schematic and stay on signoff/pending for the extracted block. Each drift is held by a [[goal]] to 50 uV, 0.5 % of the VREF range that tc_box allows at 150 ppm/C, so that no figure is read from a loop still moving (design review R6). The rows line_level and startup_level hold the settled VREF after a start from 0 V within 1 % of the predicted operating point with a [[goal]] each, so a reference stuck at 50 mV or at any level above the threshold fails (the second review's case 1). The release bench's rows release_level and release_drift have a goal each as well. The stretch rows block_cascode_vds and block_input_vds take the settle run at 1.0 V on every corner and ask 125 mV, 4 UT at 85 C, of the core's cascodes and of M1 and M2 on the closed loop (R11). The stretch row loop_decay gives the decay of the tt run.

tests/faults/r1_mis_sized.patch makes R1 30 % longer in designs/sky130.toml, which the netlist writer then builds into vref_core. It is a [[fault]] of signoff/vref_sky130.toml that must fail tc_box on the schematic, and tests/test_r1_fault.py applies it to a copy and checks that the rebuilt netlist carries the longer R1. In the run below the fault raised the box TC to 268 to 270 ppm/C at the three corners (the fault's own log of that run).

### Figures

The clean-clone `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on commit 3ef26ea gave these figures on the vref_top schematic (`signoff run signoff/vref_sky130.toml`, short forms). The prediction beside the settled VREF comes from designs/sky130.toml, the core with an ideal amplifier at the same corner, temperature and supply.

| Corner | Settled VREF | Predicted | tc_ppm at 1.2 V | idd_ua at 1.2 V, 27 C | vref_dev_pct | line_mv_per_v | psrr_db | t_start_us |
|---|---|---|---|---|---|---|---|---|
| tt | 0.61430 V | 0.61634 V | 61.1 ppm/C | 1.458 uA | 0.05 % | 0.56 mV/V | 57.3 dB | 150 us |
| ss_cold | 0.63086 V | 0.63176 V | 59.8 ppm/C | 1.254 uA | 0.03 % | 1.04 mV/V | 51.5 dB | 177 us |
| ff_hot | 0.60415 V | 0.60865 V | 64.2 ppm/C | 1.740 uA | 0.19 % | 1.96 mV/V | 64.8 dB | 128 us |

Every corner meets tc_box (150 ppm/C), supply_current (3 uA), vref_low_supply (1 %), line_regulation (3 mV/V), psrr_1k (40 dB) and startup_time (500 us) on the schematic. The closed loop settles 0.9 to 4.5 mV below the ideal-amplifier point, most at ff_hot. After a start from 0 V, the line, startup and release benches settle within 0.77 % of the prediction (line_level at ff_hot), against the 1 % of their goals. The worst drift of any bench is 7.6 uV (temp at ff_hot), under its 50 uV goal. vref_spread over 30 samples is 0.526 %, against 1 %. The R1 fault raised the box TC to 269 to 270 ppm/C at the three corners and failed tc_box.

`make second-calc` compares three of the sizing's figures with these runs. The supply current at tt must agree with the supply bench within 10 % (+1.2 %), the loop time constant with the decay of the tt settle run (3.22 periods against 2.77, a factor of 1.16) within a factor of 1.5, and the PSRR estimate with the psrr bench within a factor of 2 in the 1 kHz amplitude. The PSRR estimate (49.2 dB against 57.3 dB) misses by a factor of 2.55 and stands as a listed miss. On the first N = 8 design the gap was traced to the sizing's open-loop dVREF/dVDD, 1.8 times an open-loop ngspice run (docs/review.md, R2).

The start-up is not needed to leave the all-zero state in these runs. With its pump, feed and load unit held off (`make dead-start` on commit f286e79), the release bench still settles within 0.30, 0.14 and 0.55 % of the prediction at tt, ss_cold and ff_hot, because the A2 load's leakage lifts ZF once it is let go. It is slow to do so. We read the time from the release to half of the run's final VREF from the release waveforms of `make dead-start` and of the sign-off run. At ss_cold it is 141.0 us without the start-up and 7.0 us with it, at tt 11.9 and 7.6 us, and at ff_hot 1.8 us either way. The dead-start case is a listed miss on signoff/pending and has no `[[fault]]` entry.

Each bench records the single-core seconds of the runs that it ran itself, and .ci/run prints them after each configuration (`python -m gimlet_vref.run_times build/signoff/vref_sky130`). In the CI run above the benches took 1074 single-core seconds: 36 settle runs 374 s (the 30 samples 26 periods each), the psrr runs 169 s (each with its corner's settle run), the line runs 245 s, the temp runs 144 s (with the supply runs), and the startup and release runs 142 s. The R1 fault's temp runs took 289 s more. That is 1363 s, against 4736 s in the sign-off runs of the start-up step and 2814 s (without the fault) in the CI run of commit db714b1. The tt settle run took 2932 time points over its 20 settle periods, against 9130 over 44, and then 100 more periods of the psrr sine.

### CI time and budget

.ci/run prints each stage's time. Held to two cores on a clean clone (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, commit 3ef26ea), it took 1637 s, 27.3 min, in all:

| Stage | Seconds |
|---|---|
| install | 18 |
| tests | 75 |
| fits | 126 |
| size | 483 |
| agreement | 23 |
| builds, check-layout | 0 |
| vref_sky130 | 880 |
| vref_sg13g2 | 9 |
| second-calc, fit-check | 23 |

`make budget` (docs/budget/table.md) prices every run of every configuration through the modulators from the bottom up. Today's stages are measured. The extracted block, the ripple and noise benches, the SG13G2 block and both modulators are estimates until their decks exist (docs/budget/costs.toml says which), and with them the stages add up to 111 min on 2 cores, against the 52 min that the plan leaves of the specification's 60. The stage budgets below add up to 52 min, and each later step must bring its stage within its share. This is a listed miss of the bench cost step.

| Stage | Bottom-up, min on 2 cores | Budget, min |
|---|---|---|
| install, tests | 1.5 (measured) | 2 |
| fits, size, agreement | 10.5 (measured) | 11 |
| builds and checks | 0.4 (measured) | 1 |
| vref_sky130 | 40.0 (14.7 measured today on the schematic) | 18 |
| vref_sg13g2 | 37.5 (estimate) | 12 |
| dsm_sky130 | 10.6 (estimate) | 4 |
| dsm_sg13g2 | 10.6 (estimate) | 4 |
| total | 111.3 | 52 |

Not built yet: the ripple and noise benches, the 30-sample drift row, and the block's layout. They stand on signoff/pending.

## Device fits

The sizing rests on the weak-inversion drain current of Eq. 2 of the paper, with its VDS term and a DIBL term sigma, fitted to each kit's own models. `make fit` runs gimlet_vref/fit_command.py, which sweeps nfet_01v8_lvt, pfet_01v8_lvt and the nfet_03v3_nvt cascode on SKY130, and sg13_lv_nmos and sg13_lv_pmos on SG13G2, at -20, 0, 27, 50 and 85 C, and fits each device and length with scipy's least squares on ln(ID). fits/sky130.toml and fits/sg13g2.toml hold the parameters, and docs/study/fit_sky130.md and docs/study/fit_sg13g2.md show the fits against ngspice. A fit whose worst residual in ln(ID) is over 0.35 stops the run. Our SKY130 runs load the kit's own ngspice start-up file (ngbehavior=hsa), as signoff's runs do (gimlet_vref/kits.py). Before they did, the fits of the 0.5 um nfet_01v8_lvt differed at 50 and 85 C, and every matching coefficient came out 2 to 7 % off its figure of today (`make check-fits` against the earlier fits), which moved the spread sizing from the first N = 8 design (45/4 um units) to N = 6 (58/4 um units). The later changes to the core fit (docs/study/curvature.md) moved it to N = 8 with 41/4 um units.

The body term of Eq. 2 assumes that the body factor equals the slope factor n. On both kits the fit needs its own body factor nb, about 1.18 on SKY130 against n = 1.38 for the core's input device, and the study pages give the worst residual of the tied fit beside the free one. In the modified core this scales the PTAT voltage to (n / nb) UT ln N.

`make fit-check` gave these second calculations, after `signoff run signoff/vref_sky130.toml` on commit f286e79, at ID = IS0/100, VDS = 0.5 V and 27 C:

| Device | n, fit | n = ID / (gm UT) | alpha, fit | alpha from dVGS/dT | sigma, fit | gds / gm |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt 10/1 | 1.381 | 1.400 | -0.205 mV/K | -0.208 mV/K | 0.0113 | 0.0128 |
| sg13_lv_nmos 10/4 | 1.211 | 1.216 | -0.673 mV/K | -0.698 mV/K | 0.0176 | 0.0173 |

n and alpha must agree within 10 %, sigma within 25 %. From the fitted sigma of M1 (4 um long now) and its cascode, the cascoded core should move by 0.166 mV/V, and the core bench measured 0.277 mV/V at tt on the extracted core, a ratio of 0.60, outside the factor of 1.5. The miss stands under gimlet:solver:line_sensitivity, and docs/review.md explains the gap under R1.

IS at each temperature comes from the gm/ID curve of the saturated sweep and anchors the fit. It is sensitive to the leakage floor at the bottom of that sweep. In tests/test_fit.py an ideal EKV sweep with a leakage plateau at IS/2e6 gives IS 4 % high, against the 1 % that the test asks, and the test stays in as a listed miss (xfail).

## Layout of the repository

| Folder | Contents |
|---|---|
| gimlet_vref/ | kit paths (kits.py), device fitter and matching runs (fit.py, matching.py, fit_doc.py, and the `make fit` command in fit_command.py), core solver (core.py), core sizing (core_sizing.py) and its mismatch spread (spread.py), study (study.py, study_doc.py), hand calculation (handsize.py), gm/ID tables (gmid.py), integrator and start-up sizing (integrator.py, startup.py), design files (design.py), netlist writer (netlist.py), ngspice and bench runners (spice.py, bench.py) and their waveform figures (waves.py), comparisons (second_calc.py, fit_check.py, mc_check.py) and run times (run_times.py) |
| gimlet_vref/layout/ | layer map, device drawing, core cell, own layout check |
| designs/, cells/KIT/ | sizing targets, generated sizing and the generated cell netlists |
| docs/sizing/ | generated block sizing reports |
| fits/ | generated device fits, one file a kit |
| benches/ | ngspice decks that signoff runs, the block's through gimlet_vref/bench.py |
| signoff/ | configurations, locked limits and the pending list |
| tests/, tests/cases/, tests/faults/ | unit tests, inputs we write, deliberate test bugs |
| docs/, docs/study/ | review table, generated study pages |
