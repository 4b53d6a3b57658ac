# Why the solver's VREF was half as curved as ngspice's (R21)

The box TC of a Kuijk core is set by the curvature of VREF against temperature, so the solver must get that curvature right before a designer can size from it. On the SKY130 core of the N = 6 design (commit 6fc075b, cells/sky130/vref_core.spice, tt, 1.2 V), the study bench of `make agreement` at reltol 1e-6 gave these figures against the solver on the fits of that commit:

| Figure | Solver | ngspice |
|---|---|---|
| box TC, -20 to 85 C | 27.2 ppm/C | 66.4 ppm/C |
| d2VREF/dT2 at 27 C (parabola over 27 +- 15 C) | 1.01 uV/K2 | 1.99 uV/K2 |
| curvature of V1 = (R/RT) x PTAT voltage | 0.23 uV/K2 | 0.96 uV/K2 |
| curvature of VGS1 | 0.78 uV/K2 | 1.04 uV/K2 |
| TC null | 23.6 C | 14.8 C |

The study bench at the default reltol left steps of up to 0.38 mV between its 1 C points, as large as the curvature itself (its box TC read 70.5 ppm/C), so the bench now runs at reltol 1e-6 (0.004 mV steps).

## How the candidates were told apart

V1 = (R2/RT) x (VS2 - V2), and VS2 - V1 = VGS1 - VGS2, so most of the gap sits in the PTAT voltage VGS1 - VGS2, which reaches VREF multiplied by R/RT = 5. Each candidate below was tested by one short run: the model's VGS error at the bias that ngspice solves (each device's VGS, VDS, VSB and current read from the study bench at every 1 C step, and the model's VGS for that current), so the error of the model is seen apart from the network. From the errors of M1 (e1) and M2 (e2) the error of VREF at the bench's currents is e1 + (R/RT)(e1 - e2); its curvature at 27 C should be near zero and its slope near zero.

These runs were made with scratch scripts outside the repository that refit one device alone (fit.run_sweeps and fit.fit_core of nfet_01v8_lvt at L = 4 um, or sg13_lv_nmos at L = 4 um, with the change named) against the study bench of the design of 6fc075b at reltol 1e-6. The scripts are not committed, so these rows cannot be regenerated from the repository; the figures after the mend below can (`make agreement`, `make study`).

| Candidate | Run | VREF error, curvature | VREF error, slope | Finding |
|---|---|---|---|---|
| none (fit of 6fc075b) | model against the bench's bias | -0.87 uV/K2 | -19.9 uV/K | the gap of the table above: -0.98 uV/K2 |
| temperature interpolation of the core fit | 12 fitted temperatures (-20 to 85 C) instead of 5 | -0.83 uV/K2 | | ruled out: the error is there at the fitted temperatures themselves |
| resistor fit's temperature terms | RT from the bench's V/I against the fit | RT error -7.0e-5 to -9.3e-5 of RT, no curvature | | ruled out |
| cascodes' VSB and VDS | cascode VGS error at the bench's bias | -0.03 and +0.006 uV/K2 | | ruled out: the cascodes reach VREF only through sigma of M1 and M2 |
| IS from gm/ID at each temperature | IS from the Eq. 2 fit, IS0 (T/T0)^(2+gamma), instead of the anchor of each temperature | -0.44 uV/K2 | -18.3 uV/K | ruled in: the anchors sit +4 % and -4 % about the power law (6.0e-7 against 6.3e-7 A at -20 C, 1.02e-6 against 0.98e-6 A at 27 C), and n absorbed that scatter |
| IS left free at each temperature | IS a sixth parameter of each temperature's fit | -0.44 uV/K2 | +18.7 uV/K | not taken: IS and Vth trade one for one in weak inversion, so the slope wanders |
| body term | linear (nb - 1) VSB against a quadratic term nb2 VSB^2, IS from the power law | -0.27 uV/K2 | +3.2 uV/K | ruled in on SKY130: the linear term leaves -1.3 to +1.0 mV of VGS error between VSB = 0, 0.2 and 0.4 V, and M1 and M2 sit 50 mV of VSB apart |
| VDS range of the core fit | VDS from 0.1 to 0.8 V, where the core's devices sit, instead of 0 to 1.57 V | -0.32 uV/K2 | -0.6 uV/K | ruled in: the straight-line sigma over the whole range bent the other parameters |
| window of inversion levels | 1e-3 to 0.1 or 2e-3 to 0.06 of IS instead of 3e-3 to 0.3 | -0.77 and -0.63 uV/K2 (with the power-law IS) | | ruled out |
| more VSB steps | VSB from 0 to 0.4 V in 0.1 V or 0.05 V steps instead of 0.2 V | -0.25 and -0.22 uV/K2 (with the quadratic body term and the VDS range) | | little gain for twice the sweeps; not taken |

On SG13G2 the same runs gave a curvature error of -0.09 uV/K2 and a slope error of -3.2 uV/K with the fit of 6fc075b. The quadratic body term moved the slope error to +12.0 uV/K, so sg13_lv_nmos keeps the linear term. The VDS range of 0.1 to 0.8 V with the power-law IS gave -0.16 uV/K2 and -0.07 uV/K. There the slope comes out near zero because an error of -3.9 uV/K in VGS1 and one of +0.8 uV/K in the PTAT voltage times R/RT cancel, not because each is small.

## The mend

`make fit` now takes IS of the core fit from the Eq. 2 power law at every temperature (fit.smooth_specific), fits the input devices over VDS from 0.1 to 0.8 V (plan key core_vds), and gives nfet_01v8_lvt a quadratic body term (plan key core_body, column core_nb2 of fits/sky130.toml; 0 where the term is linear). The SKY130 cascodes (nfet_03v3_nvt) keep the whole VDS range, because the line sensitivity needs their DIBL up to vdd_hi. On SG13G2 the cascode is an sg13_lv_nmos of L = 8 um, whose entry in the plan is the input device's, so it is fitted over 0.1 to 0.8 V as well and its sigma is carried beyond 0.8 V of VDS, where it sits above about 1.27 V of supply. `make size` then resized both cores. On SKY130 the spread sizing picked N = 8 with 41/4 um units (designs/sky130.toml).

The figures after the mend are those of `make agreement` and of the study pages (docs/study/sky130.md and docs/study/sg13g2.md), which compare the box TC over both ranges within 20 %.

The model still leaves a slope in the PTAT voltage of SKY130. With the N = 8 design, relative to 27 C, the model's PTAT voltage at the bench's bias is 0.20 mV low at -20 C and 0.03 mV high at 85 C. Times R/RT = 4, that puts the solver's rise of VREF from 27 to -20 C at 2.48 mV against 3.40 mV in the bench, while the hot side agrees within 0.05 mV. Two further attempts on the N = 8 design were not taken:

- A joint fit of IS0 and its exponent over all temperatures moved the exponent from 2.6 to 4.4 and the slope error to +16.6 uV/K.
- Other windows of inversion level, with the mend in place otherwise, measured as the VREF error at -20 C and at 85 C relative to 27 C: 3e-3 to 0.3 of IS (the mend) -0.76 and -0.05 mV; 3e-3 to 0.1, -2.36 and +1.19 mV; 3e-3 to 0.6, +0.15 and -0.60 mV; 3e-3 to 1, +0.58 and -0.68 mV; 1e-3 to 1, -0.21 and -0.19 mV. The last is the best on SKY130, but on SG13G2 it moved the slope error from +0.4 to +5.9 uV/K, and the figures swing by up to 3 mV for small moves of the window's ends. Picking the window that lands closest to the check would fit the check rather than the device, so the window stays at 3e-3 to 0.3 and the SKY130 box TC over -20 to 85 C stays a listed miss.
