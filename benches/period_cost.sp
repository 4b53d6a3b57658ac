* vref_top period cost: whole clock periods from the predicted operating point, with ngspice's counts and CPU time
* gimlet_vref.period_cost puts the corner's header, the netlist and the run's parameters ahead of this deck

vsup VDD 0 dc {vdd}
vclk CLK 0 pulse(0 {vdd} {clk_delay} {clk_edge} {clk_edge} {clk_high} {clk_period})
xdut VDD 0 CLK VREF vref_top

* predicted operating point, phase 2 at t = 0, as in the settle bench
.ic v(VREF)={op_vref} v(xdut.ZF)={op_zf} v(xdut.X2)={op_x2}
.ic v(xdut.V1)={op_v1} v(xdut.V2)={op_v2} v(xdut.VR)={op_v1}
.ic v(xdut.xcore.D1)={op_d1} v(xdut.xcore.D2)={op_d2} v(xdut.xcore.S2)={op_s2}
.ic v(xdut.xint.X1)={op_trip} v(xdut.xint.Y1)={op_trip} v(xdut.xint.VINV)={op_trip}
.ic v(xdut.xint.CTA)={op_x2} v(xdut.xint.CTB)={op_trip} v(xdut.xint.CHX)={op_trip} v(xdut.xint.CSL)={op_v2}
.ic v(xdut.BP)={op_bp} v(xdut.NB)={op_nb} v(xdut.FD)={op_fd}

* options of the run; gimlet_vref.period_cost swaps this line for each option variant
.option reltol=5e-5 method=gear

.csparam periods = {periods}
.csparam period = {clk_period}
.csparam step = {tstep}

.control
set num_threads=1
let stop = $&periods * $&period
tran $&step $&stop
let points = length(time)
echo "time points: $&points"
wrdata wave.txt v(VREF)
rusage all
.endc
.end
