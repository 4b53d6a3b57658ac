# gimlet-vref

gimlet-vref sizes sub-1 V, MOS-only voltage references of the Kuijk type from equations and signs them off on open process kits. The core is the modified Kuijk core of Ria, Catania, Bruschi and Piotto, "A Low-Power CMOS Bandgap Voltage Reference for Supply Voltages Down to 0.5 V" (Section 2.2): two weak-inversion nMOS devices with their gates at VREF, a PTAT resistor RT between their sources and equal resistors R1 = R2 to ground, so that VREF = VGS1 + (R / RT) UT ln N (Eq. 6). We add a native cascode in each drain, which keeps drain-induced barrier lowering out of VREF. A Kirchhoff solver on device models fitted to each kit sizes the core. The first block is the SKY130 core cell, drawn from rectangles with gdstk and checked through DRC, LVS and extraction. The SG13G2 core cell follows at schematic level.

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
| `make size` | sizes the core from the fits and rewrites designs/sky130.toml and designs/sg13g2.toml |
| `make check-size` | sizes into build/ and fails when the result differs from the committed design files |
| `make agreement` | solves both cores of both kits and compares them with an ngspice study bench of the same network |
| `make study` | the same, and rewrites docs/study/KIT.md with its plots |
| `make second-calc` | compares the solver's VREF and branch current with the core bench of the last sign-off run |
| `make fit` | sweeps single devices on both kits in ngspice and rewrites fits/KIT.toml and docs/study/fit_KIT.md |
| `make check-fits` | refits into build/ and fails when the result differs from the committed fits or study pages |
| `make fit-check` | compares the fitted n, alpha and sigma with ngspice operating points, and the line sensitivity predicted from sigma with the last sign-off run |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.0 to 1.8 V on SKY130, 1.0 to 1.5 V on SG13G2, nominal 1.2 V |
| VSS | ground | substrate and core ground |
| CLK | input | system clock, VDD swing, duty cycle 40 to 60 % (block level, not built yet) |
| VREF | output | reference voltage, about 0.63 V on SKY130 and 0.37 V on SG13G2 |
| VCAS | input of the core | cascode gate bias, the follower's gate about 0.25 V above VREF (vref_core on SG13G2 only) |
| V1, V2 | outputs of the core | resistor tops that the amplifier holds equal (vref_core only) |

## Core solver

gimlet_vref/core.py writes the Kirchhoff equations of the core with an ideal amplifier (V1 = V2), for the plain diode-connected core of the paper's Figure 1b and for our modified core with its cascodes. It solves them with scipy from a closed-form start at 27 C and continues in temperature over 0 to 80 C and -20 to 85 C. A temperature with no valid solution stops the run. Every temperature where M1 or M2 has less than 4 UT across it is flagged.

The devices follow the core fit of fits/KIT.toml, which is Eq. 2 carried into moderate inversion by the EKV interpolation, with n, its slope against VSB, nb, Vth and sigma fitted at each temperature (docs/study/fit_KIT.md). The single Eq. 2 fit with temperature-free n and nb put the SKY130 core's PTAT voltage 2 to 10 % off ngspice and its TC null at the end of the range, so the solver does not use it. The resistors follow the resistor fit of the same file.

`make size` reads designs/KIT.targets.toml (N, branch current, devices), sets RT for the branch current at 27 C and R for a zero first derivative of VREF there, rounds both to whole segments of one length, and writes designs/KIT.toml. It prints the sizing for N from 2 to 8 with beta from Eq. 11 and Eq. 12 beside the paper's 0.05 to 0.15, which gates nothing.

`make agreement` builds the same networks in ngspice with a behavioural amplifier stand-in clamped to 0..VDD and nodesets on every node from the solver. VREF at 27 C must agree within 3 % and the TC null within 10 C, beta from Eq. 11 must agree with an AC run within 15 %, and the solver's line sensitivity must agree with a DC sweep of VDD within a factor of 1.5. A miss fails the run unless signoff/pending names it, and a met figure that the list still names also fails. These are the figures of `make agreement` at tt on this commit:

| Kit | Core | VREF at 27 C, solver and ngspice | TC null, solver and ngspice | beta, Eq. 11 and AC | Line, solver and ngspice |
|---|---|---|---|---|---|
| SKY130 | modified | 0.6438 V, 0.6459 V | 25.7 C, 13.8 C (missed) | 0.1015, 0.1008 | 0.389, 0.591 mV/V (missed) |
| SKY130 | plain | 0.6341 V, 0.6335 V | 18.8 C, 17.7 C | | |
| SG13G2 | modified | 0.3709 V, 0.3700 V | 43.5 C, 57.1 C (missed) | 0.1089, 0.1089 | 0.247, 0.364 mV/V |
| SG13G2 | plain | 0.3564 V, 0.3553 V | -20 C, -20 C (range end) | | |

The modified cores' VREF curves are flat, about 20 ppm/C, so a slope error of 10 uV/K moves the null by more than 10 C. The misses stand on signoff/pending under gimlet:solver:agreement_sky130, gimlet:solver:agreement_sg13g2 and gimlet:solver:line_sensitivity. docs/study/sky130.md and docs/study/sg13g2.md show VREF against temperature for both cores with and without the VDS term, the saturation flags, beta against N and the solver's speed against an ngspice sweep of R/RT.

The VDS term of Eq. 2 matters on the SG13G2 plain core, where M2 falls to 1.6 UT at 85 C and VREF falls by about 40 mV from 27 to 85 C. tests/faults/vds_term_dropped.patch drops it from the solver. tests/test_vds_fault.py asserts that the clean solver flags M2 there and that the patched solver then misses the plain core's TC null, and the same patch is a `[[fault]]` of signoff/vref_sg13g2.toml on `make agreement`. On SKY130 the plain core stays saturated, with at least 8.8 UT across M2.

## SKY130 core

The core uses nfet_01v8_lvt input devices (W/L = 10/1 um a unit, M2 = 4 units), native nfet_03v3_nvt cascodes (10/0.8 um a unit) with their gates at VREF, and res_xhigh_po segments 0.69 um wide and 12.3 um long, RT = 5 and R = 27 segments. `make size` writes this into designs/sky130.toml. `make handsize` is a hand calculation of the same segments from diode-connected kit sweeps and gives 0.6434 V and 0.2184 uA, against the solver's 0.6438 V and 0.2197 uA.

The layout places M1 and M2 common-centroid in one row (dummy, two M2 units, M1, two M2 units, dummy), the cascodes in a thick-oxide row beside them, R1, R2 and RT as interdigitated segments, and a p+ guard ring tied to VSS around all of it.

benches/core.sp runs the core with a behavioural amplifier stand-in in the deck, clamped to 0..VDD, and prints VREF, the branch current, the headroom of the cascodes and input devices, the line sensitivity over vdd_lo to vdd_hi and the box TC over -20 to 85 C.

### Figures

The core bench on the extracted vref_core (parasitics "rc") gave these figures in `signoff run signoff/vref_sky130.toml` on this commit. Line sensitivity is taken over 1.0 to 1.8 V, and the box TC over -20 to 85 C at the corner's supply.

| Corner | VREF | Branch current | Line | TC | Cascode VDS | M1, M2 VDS |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0.646 V | 0.220 uA | 0.54 mV/V | 55 ppm/C | 500 mV | 427 mV |
| ss_cold (1.0 V, -20 C) | 0.662 V | | 0.58 mV/V | 37 ppm/C | 363 mV | 403 mV |
| ff_hot (1.8 V, 85 C) | 0.637 V | | 0.61 mV/V | 67 ppm/C | 1010 mV | 466 mV |

The solver predicts 0.6438 V and 0.2197 uA at tt, within 0.3 % of the bench (`make second-calc`, which fails beyond 5 %). The cell measures 18.7 x 95.1 um (1806 um2 in signoff's area figure).

## SG13G2 core

SG13G2 has no native or low-threshold device, so the cascodes are sg13_lv_nmos like the input pair. With their gates at VREF they would leave M1 and M2 almost no drain-source voltage. Both cascode gates therefore go to the port VCAS, which the block will take from the follower's gate, about 0.25 V above VREF. M1 and M2 then keep about 0.25 V plus the difference between their VGS and the cascodes' VGS, or some 220 mV. The input devices are 10/4 um a unit (M2 = 4 units), the cascodes 10/8 um, and R1, R2 and RT are rppd segments 0.5 um wide and 322.55 um long, with RT = 1 and R = 5 segments. No whole-segment ratio up to 8 segments of RT comes within 1 % of the solved R/RT of 4.942, so the design's TC null sits at 43.5 C. `make size` writes this into designs/sg13g2.toml. The cell has a schematic only, signed off by signoff/vref_sg13g2.toml.

benches/core_vcas.sp is the core bench for a core with a VCAS port. Next to the amplifier stand-in it drives VCAS from a behavioural source at min(VDD, VREF + 0.25 V). The core also has a state with no current in it, so the deck sets nodesets near the running operating point.

### Figures

The core bench on the schematic gave these figures in `signoff run signoff/vref_sg13g2.toml` on this commit. Line sensitivity is taken over 1.0 to 1.5 V, and the box TC over -20 to 85 C at the corner's supply.

| Corner | VREF | Branch current | Line | TC | Cascode VDS | M1, M2 VDS |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0.370 V | 0.248 uA | 0.38 mV/V | 29 ppm/C | 731 mV | 224 mV |
| ss_cold (1.0 V, -20 C) | 0.400 V | | 0.32 mV/V | 24 ppm/C | 566 mV | 229 mV |
| ff_hot (1.5 V, 85 C) | 0.343 V | | 0.46 mV/V | 85 ppm/C | 984 mV | 220 mV |

The TC null moves with the process corner, which costs 85 ppm/C at ff_hot against 29 ppm/C at tt.

## Device fits

The sizing rests on the weak-inversion drain current of Eq. 2 of the paper, with its VDS term and a DIBL term sigma, fitted to each kit's own models. `make fit` sweeps nfet_01v8_lvt, pfet_01v8_lvt and the nfet_03v3_nvt cascode on SKY130, and sg13_lv_nmos and sg13_lv_pmos on SG13G2, at -20, 0, 27, 50 and 85 C, and fits each device and length with scipy's least squares on ln(ID). fits/sky130.toml and fits/sg13g2.toml hold the parameters, and docs/study/fit_sky130.md and docs/study/fit_sg13g2.md show the fits against ngspice. A fit whose worst residual in ln(ID) is over 0.35 stops the run.

The body term of Eq. 2 assumes that the body factor equals the slope factor n. On both kits the fit needs its own body factor nb, about 1.18 on SKY130 against n = 1.38 for the core's input device, and the study pages give the worst residual of the tied fit beside the free one. In the modified core this scales the PTAT voltage to (n / nb) UT ln N.

`make fit-check` gave these second calculations, after the sign-off run of .ci/run, at ID = IS0/100, VDS = 0.5 V and 27 C:

| Device | n, fit | n = ID / (gm UT) | alpha, fit | alpha from dVGS/dT | sigma, fit | gds / gm |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt 10/1 | 1.381 | 1.400 | -0.205 mV/K | -0.208 mV/K | 0.0113 | 0.0128 |
| sg13_lv_nmos 10/4 | 1.211 | 1.216 | -0.673 mV/K | -0.698 mV/K | 0.0176 | 0.0173 |

n and alpha must agree within 10 %, sigma within 25 %. From the fitted sigma of M1 and its cascode, the cascoded core should move by 0.365 mV/V, and the core bench measured 0.538 mV/V at tt on the solver's design, a ratio of 0.68 inside the factor of 1.5. docs/review.md explains the remaining gap under R1.

IS at each temperature comes from the gm/ID curve of the saturated sweep and anchors the fit. It is sensitive to the leakage floor at the bottom of that sweep. In tests/test_fit.py an ideal EKV sweep with a leakage plateau at IS/2e6 gives IS 4 % high, against the 1 % that the test asks, and the test stays in as a listed miss (xfail).

## Layout of the repository

| Folder | Contents |
|---|---|
| gimlet_vref/ | device fitter, core solver and study, hand calculation, netlist writer, ngspice runner, comparisons |
| gimlet_vref/layout/ | layer map, device drawing, core cell, own layout check |
| designs/, cells/KIT/ | sizing targets, generated sizing and the generated cell netlists |
| fits/ | generated device fits, one file a kit |
| benches/ | ngspice decks that signoff runs |
| signoff/ | configurations, locked limits and the pending list |
| tests/, tests/cases/, tests/faults/ | unit tests, inputs we write, deliberate test bugs |
| docs/, docs/study/ | review table, generated study pages |
