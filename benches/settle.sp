* vref_top settle: clocked run from the closed-loop point, the sine on VDD optional; wave.txt for the figures
* gimlet_vref.bench puts the corner's header, the netlist and the run's parameters ahead of this deck

vsup VDD 0 sin({vdd} {sine_amplitude} {sine_hz} {sine_start})
bclk CLK 0 V = v(VDD) * v(CKN)
vckn CKN 0 pulse(0 1 {clk_delay} {clk_edge} {clk_edge} {clk_high} {clk_period})
xdut VDD 0 CLK VREF vref_top

* predicted closed-loop point, phase 2 at t = 0: the ideal-amplifier point of the sizing with VREF
* moved by the loop's landing and ZF by the landing over the follower's gain; CF's charge is set by
* X2 and ZF. The core's nodes are set too: left free, the kit's xhigh_po expression let Newton settle
* V1 below ground in a sample.
.ic v(VREF)={op_vref + landing} v(xdut.ZF)={op_zf + landing / follower_gain} v(xdut.X2)={op_x2}
.ic v(xdut.V1)={op_v1} v(xdut.V2)={op_v2} v(xdut.VR)={op_v1}
.ic v(xdut.xcore.D1)={op_d1} v(xdut.xcore.D2)={op_d2} v(xdut.xcore.S2)={op_s2}
.ic v(xdut.xint.X1)={op_trip} v(xdut.xint.Y1)={op_trip} v(xdut.xint.VINV)={op_trip}
.ic v(xdut.xint.CTA)={op_x2} v(xdut.xint.CTB)={op_trip} v(xdut.xint.CHX)={op_trip} v(xdut.xint.CSL)={op_v2}
.ic v(xdut.BP)={op_bp} v(xdut.NB)={op_nb} v(xdut.FD)={op_fd}

* The trapezoidal rule at reltol 5e-5 takes about a quarter fewer time points a period than Gear, and
* moved the settled VREF by about 30 uV at tt (docs/review.md, R23).
.option reltol=5e-5 method=trap

.csparam stop = {run_stop}
.csparam step = {tstep}
.csparam points_max = {points_max}

.control
set num_threads=1
tran $&step $&stop

* a run that has left the loop, with VREF or the follower gate on a rail or a core tap outside the
* supply, prints an error and no waveform
let final = length(time) - 1
let top = v(VDD)[final] - 0.01
let off = (v(VREF)[final] lt 0.01) + (v(VREF)[final] gt top) + (v(xdut.ZF)[final] lt 0.01) + (v(xdut.ZF)[final] gt top)
let off = off + (v(xdut.V1)[final] lt -0.01) + (v(xdut.V2)[final] lt -0.01) + (v(xdut.V1)[final] gt top) + (v(xdut.V2)[final] gt top)
let points = length(time)
if off gt 0
  echo "Error: the loop is off its operating point at the end of the run: VREF $&v(VREF)[final] V, ZF $&v(xdut.ZF)[final] V, V1 $&v(xdut.V1)[final] V, V2 $&v(xdut.V2)[final] V"
else
if points gt $&points_max
  echo "Error: the run took $&points time points, over its bound of $&points_max"
else
  echo "time points: $&points"
  wrdata wave.txt v(VREF) v(VDD) i(vsup) v(xdut.xcore.D1) v(xdut.xcore.D2) v(xdut.V1) v(xdut.xcore.S2)
end
end
.endc
.end
