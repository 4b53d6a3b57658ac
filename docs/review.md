# Review table

Each finding of the design review is listed with the test or run that shows its fix and where it stands. A finding is closed only when the named run passes in CI on the extracted netlist, or on the schematic where the specification allows it.

| ID | Finding | Test or run that shows the fix | State |
|---|---|---|---|
| R1 | Core drains on VDD fail line regulation | Core bench on the extracted vref_core at tt, ss_cold and ff_hot, `[[goal]]` on spec.core_line at 3 mV/V in signoff/vref_sky130.toml and on the SG13G2 schematic; the line sensitivity predicted from the fitted sigma against the core bench (`make fit-check`); the solver's dVREF/dVDD against a DC sweep of VDD in the study bench (`make agreement`) | Shown on both cores with their cascodes (0.28 mV/V extracted on SKY130, 0.38 mV/V on the SG13G2 schematic, tt, in the sign-off runs on commit f286e79). The fitted-sigma estimate is 0.60 times the SKY130 core bench (`make fit-check` after that run) and misses the factor of 1.5. The solver's prediction is 0.87 times the study bench on SG13G2 and 0.75 times on SKY130 (`make agreement` on commit d08ba83), so both now lie within the factor; on the N = 6 design (commit 6fc075b) the SKY130 solver was 0.60 times the study bench and missed it. The fitted-sigma miss and the comparison against the line bench, which is not made yet, stand under gimlet:solver:line_sensitivity |
| R2 | Integrator and follower follow VDD | psrr and ripple benches, open-loop sensitivity in the sizing report | Partly shown on the schematic. In `signoff run signoff/vref_sky130.toml` on commit f286e79 the psrr bench gives 57.7, 51.4 and 63.2 dB at tt, ss_cold and ff_hot against the 40 dB row. The sizing estimates 49.2 dB at tt from 16.11 mV/V of open-loop dVREF/dVDD over a loop gain of 4.8 at 1 kHz, plus 0.12 mV/V of switch injection. `make second-calc` holds the estimate to the bench within a factor of 2 in amplitude, and it misses: the bench is 2.68 times better. On the first N = 8 design (45/4 um units, up to commit b287a7c), an open-loop run of the tt settle deck with CLK held high and VDD stepped from 1.1 to 1.3 V (tests/cases/open_loop_tt.sp) gave 9.3 mV/V against the sizing's 16.5 mV/V, so the sizing's open-loop figure was 1.8 times high. Its model moved A2's trip point by 10.9 mV/V, where the run moved ZF by 1.5 mV/V. The open-loop run has not been repeated on the N = 6 design or on today's N = 8 design (41/4 um units). The comparison stands as a listed miss in gimlet_vref/second_calc.py. The ripple bench is not built |
| R3 | Self-biased stages overrun the current at ff | supply bench at ff_hot, branch table in the sizing report | Shown on the schematic. In the sign-off run on commit f286e79 the supply bench gives 1.457, 1.254 and 1.732 uA at tt, ss and ff, each at 1.2 V and 27 C, against the 3 uA row. The sizing's branch table predicts 1.475 uA at tt and 1.772 uA at ff, and `make second-calc` holds the tt figure to the bench within 10 % (+1.2 %) |
| R4 | No binding bench starts from 0 V | line bench ramps VDD from 0 V, dead-start case gimlet:fault:startup_disabled | Shown on the schematic. The line, startup and release benches ramp VDD from 0 V in 20 us with no initial condition or nodeset, and a run that ends with VREF or ZF on a rail prints no figure, so vref_low_supply and line_regulation fail when the block does not start. The dead-start case (tests/faults/startup_disabled.patch, `make dead-start`) is not caught: with the pump, the feed and the load unit onto ZF held off, the release bench still settles within 0.30, 0.14 and 0.55 % of the predicted point at tt, ss_cold and ff_hot (`make dead-start` on commit f286e79). The A2 load's leakage lifts ZF once it is let go, and the native follower floats VREF with it, so the block leaves the all-zero state at every corner without its start-up. It reaches half of the run's final VREF 141.0 us after the release at ss_cold, against 7.0 us with the start-up (read from the release waveforms of `make dead-start` and of the sign-off run). These three corners are listed misses, and the case has no `[[fault]]` entry |
| R5 | The VDS fault cannot be caught on SKY130 | VDS fault on the SG13G2 plain core, flag asserted first: tests/test_vds_fault.py and the `[[fault]]` vds_term_dropped of signoff/vref_sg13g2.toml on `make agreement` | Shown. The clean solver flags M2 under 4 UT from 24 C up (1.6 UT at 85 C) and agrees with ngspice on the plain core's VREF and TC null. With the VDS term dropped the solver puts that null at 34.9 C against -20 C in ngspice (the fault's run in `signoff run signoff/vref_sg13g2.toml` on commit f286e79). The SKY130 plain core stays saturated, at least 6.5 UT across M2 (docs/study/sky130.md) |
| R6 | Benches may measure an unsettled loop | drift figure and its `[[goal]]` in every clocked bench | Shown for the settle, temp, supply, line, psrr, startup and release benches: each prints the change of the period mean of VREF over its last four periods (for the line bench, the worst over its five holds), and a goal holds each to 50 uV. The worst in the sign-off run on commit f286e79 was 17.7 uV (settle at ff_hot). The drift over the 30 samples and the ripple bench are not built |
| R7 | Ripple bench subtracts the aliased error | quiet-window mean, four phases against CLK | Open until the ripple bench is built |
| R8 | Noise band cannot be simulated whole in CI | split-band noise, `make noise` against it | Open until the noise bench is built |
| R9 | Noise leaves out kT/C | kT/C sources, hand figure m kT / (2 beta CF) | Open until the noise bench is built |
| R10 | Bench runs overrun the CI budget | stage times printed by .ci/run, the single-core seconds of each command bench (gimlet_vref/run_times.py), the budget from the bottom up (`make budget`) | Partly shown. A clean-clone `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on commit 3ef26ea took 1637 s, 27.3 min, in all and 880 s for the vref_sky130 stage, against 2668 s and 1870 s on commit db714b1. Its benches took 1074 single-core seconds and 289 s under the R1 fault. The budget from the bottom up through the modulators is 111.3 min on 2 cores with the later stages estimated (R24), which stays open |
| R11 | A pMOS bias tap in a core drain starves the cascodes below 1.3 V | core and cascode VDS at vdd_lo in the sizing's stop list, line bench at ss_cold | Shown on the closed loop. The mirrors take their current from a replica of M1 and R1 with the pMOS diode in its drain, and no pMOS sits in a core drain. The sizing stops when any core device or cascode has under 4 UT at vdd_lo at any corner and temperature. The settle bench at 1.0 V (rows block_cascode_vds and block_input_vds, 125 mV each) gives cascode VDS of 316, 373 and 245 mV and M1, M2 VDS of 388, 369 and 409 mV at tt, ss_cold and ff_hot in the sign-off run on commit f286e79. The line bench at ss_cold, which ramps to 1.0 V and climbs to 1.8 V, gives 1.05 mV/V against the 3 mV/V row |
| R12 | The start-up pump acts through an integrator with no bias | release bench, core current at release, dead-start fault | Shown on the schematic. While VREF is under the threshold, a second copy of the comparator's bias is mirrored into the pMOS mirror diode and one load unit drives ZF (vref_startup). The sizing prints the core current at release, 36 to 130 nA over the corners and supply ends, and the feed, 1.3 to 42 nA (docs/sizing/sky130.md). The release bench holds VREF and ZF at 0 V until VDD has settled at 1.0 V and settles within 0.30, 0.14 and 0.55 % of the predicted point at tt, ss_cold and ff_hot in the sign-off run on commit f286e79. The loop gain aim fell from 0.45 to 0.32 for this bench on the first N = 8 design (45/4 um units, up to commit b287a7c) (k = 0.302 there, 0.303 now): at k = 0.41 the loop swung between about 0.45 and 0.9 V from period to period for over 80 periods after the release at ff_hot. The dead-start fault is a listed miss (R4) |
| R13 | Switches at the trip point nearly open at ss_cold and 1.0 V | switch window in the sizing, settle and line at 40 % duty at ss_cold | Shown on the schematic. Each switch is sized at ss_cold and 1.0 V at its own node for ten time constants in the 40 % phase. On the first N = 8 design (45/4 um units, up to commit b287a7c) the first line bench read 6.04 mV/V at ff_hot against 0.21 mV/V of injection in the sizing, and runs of the ff_hot settle deck at 1.0 and 1.8 V put 3.1 of its 4.8 mV on the phases' VDD swing. The six switches at the trip point became pMOS alone, and S3, S5 and S7 got dummies 1.5 times their width (of 1, 1.5 and 2 times, the ratio with the least change over the three corners in those runs). With them the line bench gives 0.54, 1.05 and 2.02 mV/V at tt, ss_cold (40 % duty) and ff_hot in the sign-off run on commit f286e79. The sizing's injection estimate is not compared with the bench yet |
| R14 | The start-up margin is checked where it is largest | threshold at every corner and both temperature and supply ends | Shown in the sizing. `make size` sweeps VREF on the start-up cell at every corner, at -20 and 85 C and at 1.0 and 1.8 V, and stops unless the threshold lies above the release level and under VREF less 50 mV. With M6 at 1/8 um the threshold is 0.29 to 0.48 V and keeps at least 97 mV on either side (ss_cold, -20 C, 1.8 V). The line bench at ss_cold settles within 0.24 % of the predicted point at every supply up to 1.8 V in the sign-off run on commit f286e79, so the pump stays off there. The threshold's own mismatch is not simulated |
| R15 | Core mismatch spreads VREF 2.7 times over the spread row | Pelgrom coefficients from `make fit`, offset gains against their closed form in tests/test_spread.py, the sizing's trade-off table (`make size`), `make mc` (300 samples of the extracted core, held within 0.5 % and within 25 % of the prediction), and the stretch row core_spread (30 samples) in signoff/vref_sky130.toml | Shown on the SKY130 core at tt: 0.469 % sigma/mean over 300 samples (`make mc` on commit f286e79) against 0.446 % predicted, and 0.487 % over the 30 samples of the sign-off run. The outliers of the first core's 300-sample run were Newton landing on the stand-in's clamp, mended in the bench. The SG13G2 core is not sized for mismatch yet |
| R21 | The solver's VREF curve is about half as curved as ngspice's | box TC of both cores of both kits against the study bench within 20 % over 0 to 80 C and -20 to 85 C (`make agreement`), the solver's d2VREF/dT2 at 27 C against a hand calculation from the fitted parameters (`make curvature`), the candidate runs of docs/study/curvature.md | Partly shown. The core fit now takes IS from the Eq. 2 power law instead of the gm/ID anchor of each temperature, bends the body term with VSB on nfet_01v8_lvt and fits the input devices over VDS from 0.1 to 0.8 V; the temperature interpolation, the resistor fit and the cascodes were ruled out by their runs. On the resized SKY130 core (N = 8) `make agreement` on this commit gives a box TC of 36.6 against 37.8 ppm/C over 0 to 80 C and 38.2 against 52.8 ppm/C over -20 to 85 C (missed, -27.6 %: the solver's rise from 27 to -20 C is 2.48 mV against 3.40 mV); the plain core agrees within 9 %. On SG13G2 the TC null now agrees (15.0 against 6.1 C) and the box TC misses by +26.0 % and +30.2 %. `make curvature` holds the solver to the hand calculation within 1.3 % on SKY130 and 10 % on SG13G2. The misses stand under gimlet:solver:agreement_sky130 and gimlet:solver:agreement_sg13g2 |
| R23 | The benches cost six to ten times their plan | the cost of a period (`make period-cost`), the short forms and their loop table (`make loop`), each short-form figure against its long-form twin (`make long`), the bench seconds that .ci/run prints | Shown on the schematic. The block decks run on the trapezoidal rule (147 time points a period against Gear's 202), every clocked run starts from the predicted closed-loop point and lasts by the measured time constant and start, and runs that are the same simulation are shared. `make long` on commit 3ef26ea holds every short-form figure at tt within a tenth of its row's margin. In the clean-clone CI held to two cores on commit 3ef26ea the vref_sky130 benches took 1074 single-core seconds and 289 s more under the R1 fault, 1363 s against the 4736 s of R23 (a third would be 1579 s), and the tt settle run 2932 time points over its 20 settle periods against 9130 (a third would be 3043) |
| R24 | The period budget cannot hold the benches it covers | the budget from the bottom up (`make budget`, docs/budget/table.md) | Open. The table prices every run through the modulators. Today's stages are measured; the extracted block, the ripple and noise benches, the SG13G2 block and the modulators are estimates. They add up to 111.3 min on 2 cores against the 52 min split of the 60, so `make budget` fails, and the stage budgets below are targets that the later steps must meet |
| R25 | The noise short form alone outruns CI | the high band as two fixed seeds of about 500 periods each, with its line in the budget | Open until the noise bench is built; the budget prices its high band at 1000 periods |

## What the device fit shows for R1

The fitter now sweeps VDS up to vdd_hi less the source voltage and fits sigma (docs/study/fit_sky130.md, `make fit`). For nfet_01v8_lvt, sigma falls from 0.0141 at L = 0.5 um to 0.0051 at L = 4 um. Without cascodes, VREF moves by about sigma per volt of VDD, so the uncascoded core of R1 at L = 4 um should lose about 5.1 mV/V. R1's run measured 6.4 mV/V on W/L = 20/4 um at N = 5, a ratio of 0.8. The fit also shows why longer devices did not help enough: sigma at L = 4 um is still 1.7 times over the 3 mV/V row.

With the native cascode, its source follows VDD by sigma_c / (nb_c + sigma_c + sigma_M), 0.032 with the fitted nfet_03v3_nvt. M1 and M2 see the same step, so the branch current holds and VREF moves by sigma_M times the step. On the first core, with 10/1 um units, that gave 0.365 mV/V, where the core bench measured 0.575 mV/V on the extracted core at tt, a ratio of 0.63. On the N = 8 core first sized for mismatch (45/4 um units) it gave 0.166 mV/V against 0.283 mV/V, a ratio of 0.59, and on the N = 6 core (58/4 um units, commit 6fc075b) 0.166 against 0.291 mV/V, a ratio of 0.57. On today's N = 8 core (41/4 um units) it gives 0.166 mV/V against 0.277 mV/V, a ratio of 0.60 (`make fit-check` after the sign-off run on commit f286e79). All four miss the factor of 1.5. The cascode's part is right: on the first core, a DC sweep of VDD at 1.0, 1.4 and 1.8 V on cells/sky130/vref_core.spice with the core bench's amplifier stand-in (ngspice, tt, schematic) moved D1 by 32 mV/V. Two effects are missing from the model. In that core M1 sat at VDS = 0.43 V and VSB = 0.21 V, where its DIBL is steeper than the straight-line sigma over the whole VDS range (the same sweep moved VGS1 by 0.47 mV/V, a local sigma of 0.0145 against 0.0113). M2 and its cascode ran at a quarter of the current density of M1 (1/N, with N = 4 there), and VGS2 shifts slightly less, and R1/RT = 5 multiplies that difference into the PTAT term (0.11 mV/V in the same sweep). Both effects remain far below the 3 mV/V row, so R1's fix holds. The miss stays on signoff/pending until the solver's prediction, which can use the local sigma at the solved bias, replaces this estimate.

## Second review of the plan

A second reading of the plan and the specification raised two cases. Each rule below goes into the bench that it concerns, and a case stays on signoff/pending until its bench is built.

1. A reference that never starts can pass the line rows. If the start-up fails and VREF sits at a steady wrong level (50 mV, or any level above the start-up threshold) at every supply, the line bench reads zero deviation and zero line sensitivity, and the startup bench takes the wrong level as settled. No row bounds the level itself. The line, startup and release benches print the settled VREF against the predicted operating point at the same corner and supply (line_level, startup_level and release_level), and a `[[goal]]` holds each within 1 %. tests/test_bench.py shows a line run stuck at 50 mV or at 0.4 V reading over 30 %. The worst of the three in the sign-off run on commit f286e79 is 0.79 % (line_level at ff_hot).
2. A 50 % duty cycle hides the amplifier's supply error in the ripple bench. At 100 kHz the two phases end 5 us apart, five periods of the 1 MHz ripple, so both correlated double samples see the same VDD and the error cancels. At 45 % duty they end 4.5 us apart and see levels 50 mV apart with the same sign every cycle, so the loop integrates a steady error that 1/beta (7 to 20) multiplies. The port table of the block will state a CLK duty range, and the ripple bench will also run at a duty inside it that puts the two sampling edges half a ripple period apart (45 % at 100 kHz).

## What the solver shows for R1 and R5

The solver (`make agreement`, docs/study/sky130.md and docs/study/sg13g2.md) takes sigma from the core fit of every device, M1, M2 and both cascodes, at the solved bias. It predicts 0.206 mV/V for the SKY130 core over 1.0 to 1.8 V at 27 C, where a DC sweep of VDD on the same network in ngspice gives 0.276 mV/V, a ratio of 0.75, and 0.331 against 0.379 mV/V over 1.0 to 1.5 V on SG13G2, a ratio of 0.87 (`make agreement` on commit d08ba83). Both now lie within the factor of 1.5. On commit 6fc075b (the N = 6 SKY130 design), before the core fit took the input devices over VDS from 0.1 to 0.8 V only, the solver gave 0.173 against 0.291 mV/V on SKY130, a ratio of 0.60, and 0.247 against 0.364 mV/V on SG13G2, a ratio of 0.68. The fitted-sigma estimate above still takes sigma as one straight line over the whole VDS range of the Eq. 2 fit, while M1 sits near 0.4 V where its DIBL is steeper, and it stays at 0.60 of the core bench. Every figure stays far below the 3 mV/V row.

For R5 the plain core of Figure 1b was sized like the paper's, in the ideal case, at 0.25 uA a branch. On SG13G2 its M2 falls under 4 UT from 24 C up, and VREF in ngspice falls by about 40 mV from 27 to 85 C, so its maximum sits at the cold end of both ranges. The solver with the VDS term follows that droop within 4.2 mV and agrees on the null (the study bench of `make agreement` on commit d08ba83). Without the term it stays flat and puts the null at 34.9 C, 54.9 C from ngspice, which is the catch.

## What the mismatch sizing shows for R15

The spread of the first core came from M1 and M2 being 10 um2 each and from the netlist's `m=4` on M2: the kit draws one threshold shift an instance, so M2's four fingers moved as one. Two things made the first core sized for mismatch (N = 8) reach 0.45 %. The input units grew to 45/4 um at N = 8, where the gain from M1's threshold to VREF fell from about 7.1 (1 + R/RT + 1/ln N with R/RT = 5.4 and N = 4) to 5.7, and the resistors moved to the 1.41 um wide segment, because on the 0.69 um segment R1, R2 and RT alone spread VREF by 0.39 % or more at every N. M1's threshold was still the largest term, because M1 is one unit against M2's eight. Since our SKY130 runs load the kit's ngspice start-up file, every coefficient has moved, and the same sizing picked N = 6 with 58/4 um units, R/RT = 5 and 0.450 % predicted (commit 6fc075b). The core fit's changes of R21 moved the solved core again, and `make size` now picks N = 8 with 41/4 um units, R/RT = 4 and 0.446 % predicted (the run that wrote the design of commit acb924f). M1's threshold reaches VREF there with a gain of 5.7 and still leads, 2.39 of the 2.76 mV, one unit against M2's eight.

The three 9000 ppm/C outliers of the first 300-sample run were not a second state of the core. With VREF forced from 0 to VDD at each failing sample and temperature, V2 - V1 crosses zero once, near 0.61 V, and is about -70 mV at VREF = VDD, so an amplifier at its top rail would pull VREF back down. Newton failed at the cold points of the temperature sweep, ngspice restarted those points from zero, and one restart ended with the clamped voltage-source stand-in pinned at VDD and the loop open, on a state with over 1 kV across one resistor segment, where the kit's xhigh_po expression turns negative. Seed 160's error came from the same kind of restart, inside the resistor's `**2`. The bench now drives VREF with an unclamped transconductor, tightens reltol to 1e-6, and prints an error instead of figures whenever VREF comes within 10 mV of a rail. With it all 300 samples of the first core print their figures. tests/test_core_bench.py keeps a landing at -8 C as a case, with a stand-in in tests/cases/ that lands there on purpose, because seed 204 no longer lands.

## What the solver shows for R21

The curvature gap of R21 sat in the PTAT voltage VGS1 - VGS2, which reaches VREF multiplied by R/RT. docs/study/curvature.md lists each candidate with its run. Two causes were found in the core fit and one in its data range. The gm/ID anchors of IS scatter about +-4 % around the Eq. 2 power law from one temperature to the next, and n absorbed that scatter; taking IS from the power law halved the curvature error of VREF at the bench's bias (-0.87 to -0.44 uV/K2). The linear body term left -1.3 to +1.0 mV of VGS error across VSB = 0, 0.2 and 0.4 V on nfet_01v8_lvt, and M1 and M2 sit 50 mV of VSB apart, which gave a slope error of about -20 uV/K in VREF; a square term took it to +3 uV/K. Fitting the input devices over the core's own VDS range, 0.1 to 0.8 V, took it to -0.6 uV/K. On SG13G2 the square term moved the slope error from -3 to +12 uV/K, so sg13_lv_nmos keeps the linear term. With the power-law IS and the VDS range, and the core resized on the new fit (RT = 8 and R = 39 segments of 40.15 um), the solver's and the bench's TC nulls lie 8.9 C apart instead of 13.6 C.

Three attempts did not close the SKY130 box TC over -20 to 85 C within 20 % and are recorded with their figures in docs/study/curvature.md: IS left free at each temperature (slope error +18.7 uV/K), narrower windows of inversion level (curvature error -0.77 and -0.63 uV/K2), and a joint fit of IS0 and its exponent over all temperatures (exponent 4.4 against 2.6, slope error +16.6 uV/K). The miss stands on signoff/pending with its figure.

## What the bench cost shows for R23

### Cost of a period

One clock period of the SKY130 vref_top schematic at tt, 1.2 V and 27 C costs ngspice about 0.65 s of CPU. Every run below starts from the predicted operating point, as the settle bench does, and runs 20 periods on one thread with `rusage all` at the end. The table comes from `make -o build/venv/done period-cost` on commit 457ec4b (benches/period_cost.sp, gimlet_vref/period_cost.py), one run a variant and four at a time on an 8-core host that ran other work too, so each CPU figure is a single measurement. CPU s a period is ngspice's transient analysis time over 20, and the load share is the transient load time over the analysis time. The share of baseline CPU is the baseline less the variant, over the baseline. The last two columns are the mean of VREF over the 20th period and its difference from the baseline's.

| Variant | Run | Points a period | Iterations a point | Rejected | CPU s a period | Load share | Share of baseline CPU | Last period VREF (V) | Against baseline (uV) |
|---|---|---|---|---|---|---|---|---|---|
| baseline | gear, reltol 5e-5, edge 5 ns, step 1 us | 202 | 3.58 | 25 % | 0.649 | 75 % |  | 0.614273 | +0.0 |
| trap | trap, reltol 5e-5 | 147 | 3.78 | 25 % | 0.475 | 75 % |  | 0.614301 | +27.4 |
| gear_1e-4 | gear, reltol 1e-4 | 163 | 3.67 | 26 % | 0.479 | 76 % |  | 0.614286 | +12.2 |
| trap_1e-4 | trap, reltol 1e-4 | 119 | 3.88 | 24 % | 0.377 | 76 % |  | 0.614320 | +46.6 |
| edge_2ns | clock edge 2 ns | 206 | 3.59 | 25 % | 0.651 | 75 % |  | 0.614254 | -19.0 |
| edge_20ns | clock edge 20 ns | 210 | 3.64 | 28 % | 0.681 | 76 % |  | 0.614262 | -11.5 |
| step_0.1us | print step 0.1 us | 281 | 3.17 | 19 % | 0.733 | 74 % |  | 0.614285 | +11.6 |
| step_10us | print step 10 us | 200 | 3.58 | 25 % | 0.629 | 75 % |  | 0.614271 | -2.6 |
| no_startup | start-up cell left out | 203 | 3.57 | 26 % | 0.410 | 76 % | 37 % | 0.614267 | -6.7 |
| short_stacks | M5 and MB stacks as one device each | 202 | 3.58 | 25 % | 0.441 | 76 % | 32 % | 0.614274 | +0.6 |
| one_resistor | core strings as one resistor each | 205 | 3.56 | 24 % | 0.370 | 74 % | 43 % | 0.614272 | -1.5 |

The baseline takes 202 accepted points a period, 3.58 Newton iterations a point and 75 % of its analysis time in the device load. The trapezoidal rule cut the points by 27 % and the CPU by 27 % and raised VREF by 27 uV. Gear at reltol 1e-4 cut the CPU by 26 % for +12 uV, and the trapezoidal rule at 1e-4 by 42 % for +47 uV. A clock edge of 2 or 20 ns and a print step of 10 us changed the CPU by 5 % or less and VREF by 19 uV at most, while a print step of 0.1 us added 39 % of points and 13 % of CPU. The 10 us step changes little because ngspice caps its internal step at the smaller of the print step and a fiftieth of the run, 4 us here.

Every option kept VREF within 50 uV of the baseline, a quarter of a tenth of the VREF-level margin (0.2 mV, line_regulation at tt). The drift rows compare period means within one run, so these offsets do not bear on them. The change of the period mean over the last four periods, which is what the drift figure measures, was 8.1 uV in the baseline and 6.6 to 10.7 uV in the other runs (read from the same runs' waves with gimlet_vref.period_cost.period_means). No option moved it by the 4.6 uV tenth of the drift rows, but these 20-period runs are still settling, and the 44-period settle bench was not run with the options.

The start-up cell took 37 % of the CPU a period, and its two 40-device stacks alone took 32 %. The kit's bins of pfet_01v8_lvt end at lmax = 20.2 um (models_fet.spice), so a stack of 40 x 20 um cannot become fewer, longer devices of that model, and the short_stacks run measures only their cost and is not a design. Merging each of the core's strings into one resistor (RT 183.75 um, R1 and R2 735 um each) took 43 % off. Each segment is a subcircuit whose body resistance is an expression of its own voltage, evaluated at every iteration. The kit's sky130_fd_pr__res_xhigh_po subcircuit states no length bound, and its magic generator gives only lmin = 0.5 um, so these lengths are in range. The merged run is still a cost probe, because it drops the heads and end capacitances of the inner segments. The replica string in vref_top (5 x 147 um) was left as drawn. The three probes moved VREF by 7 uV or less.

What we took from this: the trapezoidal rule at reltol 5e-5 for every block deck, because it cuts a quarter of the time points for a VREF change far under a tenth of any margin (`make long` below holds each figure to that). reltol 1e-4 was not taken. It was not run through `make long`, and at 5e-5 the short forms' drift figures already come within 1.7 uV of their tenth-of-margin bound at tt. The start-up's stacks and the resistor strings are the design, and the merged strings would no longer be the netlist that signoff signs off, so neither is cut.

### Short forms

The long runs of `make loop` (designs/sky130.loop.toml) give the loop's time constant at every point where a clocked bench runs: 3.2 to 3.4 periods at tt, 3.6 to 4.4 at ss_cold with 6.7 at -20 C and 1.8 V, and 2.5 to 4.0 at ff_hot. The closed loop lands 0.9 to 4.5 mV below the sizing's ideal-amplifier point, most at ff_hot and 85 C. A settle that starts at the ideal-amplifier point therefore needs 17 to 30 periods to come within the 5 uV that a tenth of the drift goal allows, and the 44 of the first sign-off runs were more than that everywhere.

What each attempt did, in the order tried:

1. Reading the period means from the waveform in Python instead of ngspice's `meas`. With Gear, `meas avg` read the last period of a run 3 to 18 uV away from the periods before it (17.7 uV at ff_hot), so the old drift figures were mostly that reading and not the loop. The wave gives 0.1 to 0.3 uV on the same long runs.
2. Starting from ngspice's own ideal-amplifier point, found in the deck with a bench source that closes V1 = V2 through ZF. At tt it converged, but at ff_hot and -20 C the operating point either fell into the core's zero-current state or did not converge at all. A source that holds VREF at a target through ZF, at the prediction and 1 mV above it, converged on every Monte Carlo sample at tt, so samples use it.
3. Starting from the sizing's point with VREF moved by the measured landing and ZF by the landing over the follower's gain. The second period then sits 0.04 to 0.42 mV from the settled value at tt and up to 1.8 mV at 1.8 V on ff_hot and ss_cold. A single start bound of 0.5 mV failed those runs, so `make loop` now also runs the short form at every point and records its start, and a run's bound is 1.5 times that start, at least 0.1 mV.
4. Monte Carlo samples from the nominal point started up to 20.4 mV out (sample 15), because the nominal core nodes do not fit the sample's mismatch. From the sample's own ideal-amplifier point (attempt 2) the worst of the 30 started 2.35 mV out, so a sample may start 3 mV out.
5. Stopping a run whose own decay fit was a fifth slower than the loop file's. The fit scattered by as much between runs (2.5 against 3.0 periods at ff_hot, -20 C), so the settle bench now only prints it, and a run is judged by its start.
6. A run that starts further out than its bound (the R1 fault's VREF lies far from the unfaulted landing) first ran again at the long form's 44 periods, which cost the fault's temp bench 558 single-core seconds. It now goes on from the state of every `.ic` node at the end of its settle periods, for as long as the residual left there needs, which took the fault's runs to 289 s.
7. Merging runs that are the same simulation. The settle run at a corner's own point goes on into the psrr sine, and the psrr bench's quiet twin in the short form is the last settled period repeated, so one run serves both. The temp bench's run at 1.2 V and 27 C is the supply run. The tt settle run also served as the temp bench's 27 C pass at first, but then the R1 fault's sign-off, which runs the temp bench alone, paid for 100 sine periods it never read, so the temp bench keeps its own run.

`make long` on commit 3ef26ea (both forms of every bench at tt through `signoff sim`, the 30 samples included) put every short-form figure within a tenth of its row's margin of its long-form twin. The closest were the drift figures, 1.7 to 3.3 uV apart against bounds of 5.0 uV, because the long runs settle to 0.1 to 0.2 uV and the short ones stop near 2 to 3.5 uV by design. tc_box differed by 0.04 ppm/C against a bound of 8.9, line_regulation by 0.00004 mV/V against 0.24, and psrr_1k by 0.14 dB against 1.72.

### The budget from the bottom up (R24)

`make budget` (gimlet_vref/budget.py) lists every run of every configuration through the modulators, takes each run's periods from the same short-form rules as the benches (designs/sky130.loop.toml), prices each deck at its cost a period from docs/budget/costs.toml, and adds each stage's serial part, the wall-clock time of a 2-core CI stage less half the CPU seconds of its benches. docs/budget/table.md is its output. The SKY130 schematic's cost a period is measured (0.47 s), and so are the serial parts of today's stages. The extracted block (1.48 times the schematic, measured with only the core extracted), the ripple runs (2.29 times, measured on the schematic with the 1 MHz square), the noise sources, SG13G2's PSP models (1.5 times, from PSP against BSIM4 per device) and the modulators are estimates until their decks exist. The SG13G2 block and the modulators are priced with the SKY130 block's loop table.

With today's stages measured in the clean-clone CI of commit 3ef26ea and the rest estimated, the stages add up to 111.3 min on 2 cores, so `make budget` fails against the 52 min of the plan. The largest lines are later ones: the noise high band (840 CPU s at the estimated noise cost), the ripple runs at four phases and three corners (1235 s), the 30 Monte Carlo samples (546 s on the extracted block), the SG13G2 block at 1.5 times SKY130's cost a period, and two modulators of 1216 s each. Of today's, `make check-size` takes 483 s. The stage budgets are split so that they add up to 52 min: install and tests 2, fits, size and agreement 11, builds and checks 1, vref_sky130 18, vref_sg13g2 12, and each modulator 4. Each later step must bring its stage within its share, by a cheaper period or fewer periods, and adds its runs to docs/budget/costs.toml when it measures them. The bottom-up total over 52 min is a listed miss of the bench cost step.
