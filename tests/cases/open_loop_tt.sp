* Open-loop probe, written from the tt deck of `signoff sim signoff/vref_sky130.toml settle --corner tt --schematic --samples 0`
* with CLK held high (phase 1, CF's charge held) and VDD stepped from 1.1 to 1.3 V; run it with ngspice
* next to header.spice and cells.spice of that run's folder
.include header.spice
.include cells.spice
* run parameters from designs/sky130.toml at tt, written by gimlet_vref.bench
.param ictemp = 27
.param op_vref = {0.62374 + (ictemp - 27) * (1.78834962e-05 + (ictemp - 27) * (1.02797576e-06 + (ictemp - 27) * (-5.09794623e-09 + (ictemp - 27) * (2.46823083e-11))))}
.param op_v1 = {0.24669 + (ictemp - 27) * (0.000674573439 + (ictemp - 27) * (4.81084568e-07 + (ictemp - 27) * (-2.78440738e-09 + (ictemp - 27) * (1.4990799e-11))))}
.param op_v2 = {0.24669 + (ictemp - 27) * (0.000674573439 + (ictemp - 27) * (4.81084568e-07 + (ictemp - 27) * (-2.78440738e-09 + (ictemp - 27) * (1.4990799e-11))))}
.param op_d1 = {0.64459 + (ictemp - 27) * (0.000920142499 + (ictemp - 27) * (5.36299019e-07 + (ictemp - 27) * (-3.3446083e-09 + (ictemp - 27) * (1.32725165e-11))))}
.param op_d2 = {0.69965 + (ictemp - 27) * (0.00108099354 + (ictemp - 27) * (5.59446116e-07 + (ictemp - 27) * (-3.56797642e-09 + (ictemp - 27) * (1.64850555e-11))))}
.param op_s2 = {0.30589 + (ictemp - 27) * (0.000836462592 + (ictemp - 27) * (6.01592048e-07 + (ictemp - 27) * (-3.41140223e-09 + (ictemp - 27) * (1.65262769e-11))))}
.param op_trip = {0.50207 + (ictemp - 27) * (-0.00071868173 + (ictemp - 27) * (5.54607366e-07 + (ictemp - 27) * (-1.94567164e-10 + (ictemp - 27) * (-4.78915325e-12))))}
.param op_x2 = {0.5016 + (ictemp - 27) * (-0.000716768211 + (ictemp - 27) * (5.4553578e-07 + (ictemp - 27) * (-1.19357989e-10 + (ictemp - 27) * (-5.24349088e-12))))}
.param op_zf = {0.5428 + (ictemp - 27) * (-0.00096327186 + (ictemp - 27) * (1.63808251e-06 + (ictemp - 27) * (-3.59665644e-09 + (ictemp - 27) * (-6.26510921e-11))))}
.param op_bp = {0.75769 + (ictemp - 27) * (0.00176837652 + (ictemp - 27) * (-1.07829739e-06 + (ictemp - 27) * (1.43684437e-09 + (ictemp - 27) * (9.90448671e-13))))}
.param op_nb = {0.47951 + (ictemp - 27) * (-0.000440254292 + (ictemp - 27) * (8.05969185e-07 + (ictemp - 27) * (-1.29471907e-10 + (ictemp - 27) * (-3.19241813e-11))))}
.param op_fd = {0.7706 + (ictemp - 27) * (0.000413054713 + (ictemp - 27) * (1.20357814e-06 + (ictemp - 27) * (-2.66967438e-09 + (ictemp - 27) * (-5.17054667e-11))))}
.param clk_period = 1e-05
.param clk_delay = 2.5e-06
.param clk_edge = 5e-09
.param clk_high = 4.995e-06
.param periods = 45
.param drift_span = 4
.param tstep = 1e-06
.param points_max = 13500
* gimlet_vref.bench puts the corner's header, the netlist and the run's parameters ahead of this deck

vsup VDD 0 pwl(0 {vdd} 20u {vdd} 30u {vdd - 0.1} 60u {vdd - 0.1} 80u {vdd + 0.1} 110u {vdd + 0.1})
vclk CLK 0 dc {vdd}
xdut VDD 0 CLK VREF vref_top

* predicted operating point, phase 2 at t = 0; CF's charge is set by X2 and ZF. The core's nodes are
* set too: left free, the kit's xhigh_po expression let Newton settle V1 below ground in a sample.
.ic v(VREF)={op_vref} v(xdut.ZF)={op_zf} v(xdut.X2)={op_x2}
.ic v(xdut.V1)={op_v1} v(xdut.V2)={op_v2} v(xdut.VR)={op_v1}
.ic v(xdut.xcore.D1)={op_d1} v(xdut.xcore.D2)={op_d2} v(xdut.xcore.S2)={op_s2}
.ic v(xdut.xint.X1)={op_trip} v(xdut.xint.Y1)={op_trip} v(xdut.xint.VINV)={op_trip}
.ic v(xdut.xint.CTA)={op_x2} v(xdut.xint.CTB)={op_trip} v(xdut.xint.CHX)={op_trip} v(xdut.xint.CSL)={op_v2}
.ic v(xdut.BP)={op_bp} v(xdut.NB)={op_nb} v(xdut.FD)={op_fd}

* Gear at reltol 5e-5: the trapezoidal rule rings on the switched nodes and moved the settled VREF
* by 0.6 mV at reltol 1e-4, and Gear at 1e-4 now and then took one clock edge in a few long steps,
* which stepped VREF by 0.3 mV in the middle of a settled run.
.option reltol=5e-5 method=gear

.csparam periods = {periods}
.csparam period = {clk_period}
.csparam span = {drift_span}
.csparam step = {tstep}
.csparam points_max = {points_max}

.control
set num_threads=1
tran 0.1u 110u
meas tran lo avg v(VREF) from=50u to=60u
meas tran hi avg v(VREF) from=100u to=110u
meas tran zlo avg v(xdut.ZF) from=50u to=60u
meas tran zhi avg v(xdut.ZF) from=100u to=110u
let sens = (hi - lo) / 0.2
echo "open loop dvref/dvdd $&sens zf $&zlo $&zhi vref $&lo $&hi"
.endc
.end
