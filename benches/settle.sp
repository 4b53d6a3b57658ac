* vref_top settle: clocked run from the closed-loop point, the sine on VDD optional; wave.txt for the figures
* gimlet_vref.bench puts the corner's header, the netlist and the run's parameters ahead of this deck

vsup VDD 0 sin({vdd} {sine_amplitude} {sine_hz} {sine_start})
bclk CLK 0 V = v(VDD) * v(CKN)
vckn CKN 0 pulse(0 1 {clk_delay} {clk_edge} {clk_edge} {clk_high} {clk_period})
xdut VDD 0 CLK VREF vref_top

* Bench source for the start of a Monte Carlo sample only: in the operating points below it holds
* VREF at TARGET through ZF, so that the core never falls into its zero-current state. Its gain is
* zero in every transient.
vtarget TARGET 0 dc {op_vref}
bclose xdut.ZF 0 i = {close_gain} * (v(VREF) - v(TARGET))
.nodeset v(VREF)={op_vref} v(xdut.ZF)={op_zf} v(xdut.X2)={op_x2}
.nodeset v(xdut.V1)={op_v1} v(xdut.V2)={op_v2} v(xdut.VR)={op_v1}
.nodeset v(xdut.xcore.D1)={op_d1} v(xdut.xcore.D2)={op_d2} v(xdut.xcore.S2)={op_s2}
.nodeset v(xdut.BP)={op_bp} v(xdut.NB)={op_nb} v(xdut.FD)={op_fd}

* Start, phase 2 at t = 0: the predicted closed-loop point that gimlet_vref.bench writes (the sizing's
* ideal-amplifier point, or the sample's found below, with VREF moved by the loop's landing and ZF by
* the landing over the follower's gain), or the state at the end of an earlier run's settle periods.
* CF's charge is set by X2 and ZF. The core's nodes are set too: left free, the kit's xhigh_po
* expression let Newton settle V1 below ground in a sample.
.ic v(VREF)={ic_vref} v(xdut.ZF)={ic_zf} v(xdut.X2)={ic_x2}
.ic v(xdut.V1)={ic_v1} v(xdut.V2)={ic_v2} v(xdut.VR)={ic_vr}
.ic v(xdut.xcore.D1)={ic_d1} v(xdut.xcore.D2)={ic_d2} v(xdut.xcore.S2)={ic_s2}
.ic v(xdut.xint.X1)={ic_x1} v(xdut.xint.Y1)={ic_y1} v(xdut.xint.VINV)={ic_vinv}
.ic v(xdut.xint.CTA)={ic_cta} v(xdut.xint.CTB)={ic_ctb} v(xdut.xint.CHX)={ic_chx} v(xdut.xint.CSL)={ic_csl}
.ic v(xdut.BP)={ic_bp} v(xdut.NB)={ic_nb} v(xdut.FD)={ic_fd}

* The trapezoidal rule at reltol 5e-5 takes about a quarter fewer time points a period than Gear, and
* moved the settled VREF by about 30 uV at tt (docs/review.md, R23).
.option reltol=5e-5 method=trap

.csparam stop = {run_stop}
.csparam step = {tstep}
.csparam points_max = {points_max}
.csparam sample_start = {sample_start}
.csparam predicted = {op_vref}
.csparam landing = {landing}

.control
set num_threads=1

* A sample's own ideal-amplifier point: V1 - V2 with VREF held at the prediction and 1 mV above it.
* Its start is that point plus the loop's landing, and the reset keeps the sample's mismatch.
let first = 0
let second = 0
let slope = 0
let ideal_vref = 0
let target = 0
let start_vref = 0
let start_zf = 0
let start_v1 = 0
let start_v2 = 0
let start_vr = 0
let start_d1 = 0
let start_d2 = 0
let start_s2 = 0
let start_bp = 0
let start_nb = 0
let start_fd = 0
if sample_start gt 0
  op
  let const.first = v(xdut.V1) - v(xdut.V2)
  let const.target = $&predicted + 1e-3
  alter vtarget dc = $&const.target
  op
  let const.second = v(xdut.V1) - v(xdut.V2)
  let const.slope = (const.second - const.first) / 1e-3
  let const.ideal_vref = $&predicted - const.first / const.slope
  let const.target = const.ideal_vref + $&landing
  alter vtarget dc = $&const.target
  op
  let const.start_vref = v(VREF)
  let const.start_zf = v(xdut.ZF)
  let const.start_v1 = v(xdut.V1)
  let const.start_v2 = v(xdut.V2)
  let const.start_vr = v(xdut.VR)
  let const.start_d1 = v(xdut.xcore.D1)
  let const.start_d2 = v(xdut.xcore.D2)
  let const.start_s2 = v(xdut.xcore.S2)
  let const.start_bp = v(xdut.BP)
  let const.start_nb = v(xdut.NB)
  let const.start_fd = v(xdut.FD)
  alterparam ic_vref = $&const.start_vref
  alterparam ic_zf = $&const.start_zf
  alterparam ic_v1 = $&const.start_v1
  alterparam ic_v2 = $&const.start_v2
  alterparam ic_vr = $&const.start_vr
  alterparam ic_d1 = $&const.start_d1
  alterparam ic_d2 = $&const.start_d2
  alterparam ic_s2 = $&const.start_s2
  alterparam ic_bp = $&const.start_bp
  alterparam ic_nb = $&const.start_nb
  alterparam ic_fd = $&const.start_fd
  alterparam close_gain = 0
  reset
end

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
  wrdata wave.txt v(VREF) v(VDD) i(vsup) v(xdut.xcore.D1) v(xdut.xcore.D2) v(xdut.V1) v(xdut.xcore.S2) v(xdut.ZF) v(xdut.X2) v(xdut.V2) v(xdut.VR) v(xdut.xint.X1) v(xdut.xint.Y1) v(xdut.xint.VINV) v(xdut.xint.CTA) v(xdut.xint.CTB) v(xdut.xint.CHX) v(xdut.xint.CSL) v(xdut.BP) v(xdut.NB) v(xdut.FD)
end
end
.endc
.end
