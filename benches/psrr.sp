* vref_top psrr: a 10 mV, 1 kHz sine on VDD after the settle time, and the same run without it
* gimlet_vref.bench puts the corner's header, the netlist and the run's parameters ahead of this deck,
* and takes the 1 kHz component of the difference of the two runs from quiet.txt and sine.txt

vsup VDD 0 sin({vdd} {sine_amplitude} {sine_hz} {sine_start})
bclk CLK 0 V = v(VDD) * v(CKN)
vckn CKN 0 pulse(0 1 {clk_delay} {clk_edge} {clk_edge} {clk_high} {clk_period})
xdut VDD 0 CLK VREF vref_top

* predicted operating point, phase 2 at t = 0, as in benches/settle.sp
.ic v(VREF)={op_vref} v(xdut.ZF)={op_zf} v(xdut.X2)={op_x2}
.ic v(xdut.V1)={op_v1} v(xdut.V2)={op_v2} v(xdut.VR)={op_v1}
.ic v(xdut.xcore.D1)={op_d1} v(xdut.xcore.D2)={op_d2} v(xdut.xcore.S2)={op_s2}
.ic v(xdut.xint.X1)={op_trip} v(xdut.xint.Y1)={op_trip} v(xdut.xint.VINV)={op_trip}
.ic v(xdut.xint.CTA)={op_x2} v(xdut.xint.CTB)={op_trip} v(xdut.xint.CHX)={op_trip} v(xdut.xint.CSL)={op_v2}
.ic v(xdut.BP)={op_bp} v(xdut.NB)={op_nb} v(xdut.FD)={op_fd}

* Gear at reltol 5e-5, as in benches/settle.sp
.option reltol=5e-5 method=gear

.csparam stop = {run_stop}
.csparam step = {tstep}

.csparam sine_vpk = {sine_vpk}

.control
set num_threads=1
let quiet_off = 0
tran $&step $&stop
wrdata quiet.txt v(VREF) v(VDD)
let final = length(time) - 1
let const.quiet_off = (v(VREF)[final] lt 0.01) + (v(VREF)[final] gt v(VDD)[final] - 0.01) + (v(xdut.ZF)[final] lt 0.01)

alterparam sine_amplitude = $&sine_vpk
reset
tran $&step $&stop
wrdata sine.txt v(VREF) v(VDD)

* a run that has left the loop, with VREF or the follower gate on a rail or a core tap outside the
* supply, prints an error
let final = length(time) - 1
let top = v(VDD)[final] - 0.01
let off = (v(VREF)[final] lt 0.01) + (v(VREF)[final] gt top) + (v(xdut.ZF)[final] lt 0.01) + (v(xdut.ZF)[final] gt top)
let off = off + (v(xdut.V1)[final] lt -0.01) + (v(xdut.V2)[final] lt -0.01) + (v(xdut.V1)[final] gt top) + (v(xdut.V2)[final] gt top)
let off = off + const.quiet_off
if off gt 0
  echo "Error: the loop is off its operating point at the end of a run: VREF $&v(VREF)[final] V, ZF $&v(xdut.ZF)[final] V"
end
.endc
.end
