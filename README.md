# gimlet-vref

gimlet-vref sizes sub-1 V, MOS-only voltage references of the Kuijk type from equations and signs them off on open process kits. The core is the modified Kuijk core of Ria, Catania, Bruschi and Piotto, "A Low-Power CMOS Bandgap Voltage Reference for Supply Voltages Down to 0.5 V" (Section 2.2): two weak-inversion nMOS devices with their gates at VREF, a PTAT resistor RT between their sources and equal resistors R1 = R2 to ground, so that VREF = VGS1 + (R / RT) UT ln N (Eq. 6). We add a native cascode in each drain, which keeps drain-induced barrier lowering out of VREF. The first block is the SKY130 core cell, hand-sized from that paper's equations, drawn from rectangles with gdstk, and checked through DRC, LVS and extraction.

## Set-up

```
make signoff    # builds every netlist and layout from source, then runs `signoff run` on every configuration
make test       # unit tests of the sizing, writers, checks and comparisons
```

Both make their own virtual environment in build/venv on first use (Python 3.11, packages from pyproject.toml, all served from PyPI). The tools come with the machine: ngspice 45, Magic, netgen, KLayout, and `signoff`, the machine's sign-off command, which the project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, the list of what is not met or not built yet.

| Target | What it does |
|---|---|
| `make handsize` | prints the hand sizing of the core from single-device ngspice runs |
| `make netlists` | rewrites the committed cell netlists in cells/sky130/ from designs/sky130.toml |
| `make layout` | writes build/gds/vref_core.gds |
| `make check-layout` | our own layout check: the guard ring must be one closed loop around the core |
| `make second-calc` | compares the hand-sized VREF and branch current with the core bench of the last sign-off run |
| `make fit` | sweeps single devices on both kits in ngspice and rewrites fits/KIT.toml and docs/study/fit_KIT.md |
| `make check-fits` | refits into build/ and fails when the result differs from the committed fits or study pages |
| `make fit-check` | compares the fitted n, alpha and sigma with ngspice operating points, and the line sensitivity predicted from sigma with the last sign-off run |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.0 to 1.8 V on SKY130, nominal 1.2 V |
| VSS | ground | substrate and core ground |
| CLK | input | system clock, VDD swing, duty cycle 40 to 60 % (block level, not built yet) |
| VREF | output | reference voltage, about 0.63 V on SKY130 |
| V1, V2 | outputs of the core | resistor tops that the amplifier holds equal (vref_core only) |

## SKY130 core

The core uses nfet_01v8_lvt input devices (W/L = 10/1 um a unit, M2 = 4 units), native nfet_03v3_nvt cascodes (10/0.8 um a unit) and res_xhigh_po unit segments 0.69 um wide. designs/sky130.toml holds the sizing. `make handsize` derives it. The tt device sweep gives dVGS between the unit and the four-unit device at the branch current, and the TC null of Section 2.3 sets R/RT from the slope of VGS1 and of dVGS. We round to RT = 2 and R = 10 unit segments.

The layout places M1 and M2 common-centroid in one row (dummy, two M2 units, M1, two M2 units, dummy), the cascodes in a thick-oxide row beside them, R1, R2 and RT as interdigitated segments, and a p+ guard ring tied to VSS around all of it.

benches/core.sp runs the core with a behavioural amplifier stand-in in the deck, clamped to 0..VDD, and prints VREF, the branch current, the headroom of the cascodes and input devices, the line sensitivity over vdd_lo to vdd_hi and the box TC over -20 to 85 C.

### Figures

The core bench on the extracted vref_core (parasitics "rc") gave these figures in `signoff run signoff/vref_sky130.toml`, as run by .ci/run on a clean clone. Line sensitivity is taken over 1.0 to 1.8 V, and the box TC over -20 to 85 C at the corner's supply.

| Corner | VREF | Branch current | Line | TC | Cascode VDS | M1, M2 VDS |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0.628 V | 0.230 uA | 0.58 mV/V | 59 ppm/C | 516 mV | 427 mV |
| ss_cold (1.0 V, -20 C) | 0.647 V | | 0.56 mV/V | 70 ppm/C | 376 mV | 403 mV |
| ff_hot (1.8 V, 85 C) | 0.616 V | | 0.59 mV/V | 48 ppm/C | 1029 mV | 466 mV |

The hand sizing predicts 0.624 V and 0.228 uA at tt, within 1 % of the bench (`make second-calc`, which fails beyond 5 %). The cell measures 35.7 x 51.8 um (1874 um2 in signoff's area figure).

## Device fits

The sizing rests on the weak-inversion drain current of Eq. 2 of the paper, with its VDS term and a DIBL term sigma, fitted to each kit's own models. `make fit` sweeps nfet_01v8_lvt, pfet_01v8_lvt and the nfet_03v3_nvt cascode on SKY130, and sg13_lv_nmos and sg13_lv_pmos on SG13G2, at -20, 0, 27, 50 and 85 C, and fits each device and length with scipy's least squares on ln(ID). fits/sky130.toml and fits/sg13g2.toml hold the parameters, and docs/study/fit_sky130.md and docs/study/fit_sg13g2.md show the fits against ngspice. A fit whose worst residual in ln(ID) is over 0.35 stops the run.

The body term of Eq. 2 assumes that the body factor equals the slope factor n. On both kits the fit needs its own body factor nb, about 1.18 on SKY130 against n = 1.38 for the core's input device, and the study pages give the worst residual of the tied fit beside the free one. In the modified core this scales the PTAT voltage to (n / nb) UT ln N.

`make fit-check` gave these second calculations, after the sign-off run of .ci/run,, at ID = IS0/100, VDS = 0.5 V and 27 C:

| Device | n, fit | n = ID / (gm UT) | alpha, fit | alpha from dVGS/dT | sigma, fit | gds / gm |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt 10/1 | 1.381 | 1.400 | -0.205 mV/K | -0.208 mV/K | 0.0113 | 0.0128 |
| sg13_lv_nmos 10/4 | 1.211 | 1.216 | -0.673 mV/K | -0.698 mV/K | 0.0176 | 0.0173 |

n and alpha must agree within 10 %, sigma within 25 %. From the fitted sigma of M1 and its cascode, the cascoded core should move by 0.365 mV/V, and the core bench measured 0.575 mV/V at tt. The ratio of 0.63 is outside the factor of 1.5 that we aim for, so the miss stays on signoff/pending under gimlet:solver:line_sensitivity. docs/review.md explains it under R1.

IS at each temperature comes from the gm/ID curve of the saturated sweep and anchors the fit. It is sensitive to the leakage floor at the bottom of that sweep. In tests/test_fit.py an ideal EKV sweep with a leakage plateau at IS/2e6 gives IS 4 % high, against the 1 % that the test asks, and the test stays in as a listed miss (xfail).

## Layout of the repository

| Folder | Contents |
|---|---|
| gimlet_vref/ | hand sizing, device fitter, netlist writer, ngspice runner, comparisons |
| gimlet_vref/layout/ | layer map, device drawing, core cell, own layout check |
| designs/, cells/sky130/ | sizing and the generated cell netlists |
| fits/ | generated device fits, one file a kit |
| benches/ | ngspice decks that signoff runs |
| signoff/ | configurations, locked limits and the pending list |
| tests/, tests/cases/, tests/faults/ | unit tests, inputs we write, deliberate test bugs |
| docs/, docs/study/ | review table, generated study pages |
