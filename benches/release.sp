* vref_top release: VREF and the follower gate held at 0 V until VDD has settled at vdd_lo, then let go
* gimlet_vref.bench puts the corner's header, the netlist, the run's parameters and its supply ramp
* ahead of this deck, and reads the settled VREF from wave.txt

bclk CLK 0 V = v(VDD) * v(CKN)
vckn CKN 0 pulse(0 1 {clk_delay} {clk_edge} {clk_edge} {clk_high} {clk_period})
xdut VDD 0 CLK VREF vref_top

* bench switches, closed until hold_end
vhold HOLD 0 pwl(0 1 {hold_end} 1 {hold_end + clk_edge} 0)
shv VREF 0 HOLD 0 benchswitch
shz xdut.ZF 0 HOLD 0 benchswitch
.model benchswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* the trapezoidal rule at reltol 5e-5, as in benches/settle.sp
.option reltol=5e-5 method=trap

.csparam stop = {run_stop}
.csparam step = {tstep}

.control
set num_threads=1
tran $&step $&stop

* a run that has left the loop, with VREF or the follower gate on a rail or a core tap outside the
* supply, prints an error and no waveform
let final = length(time) - 1
let top = v(VDD)[final] - 0.01
let off = (v(VREF)[final] lt 0.01) + (v(VREF)[final] gt top) + (v(xdut.ZF)[final] lt 0.01) + (v(xdut.ZF)[final] gt top)
let off = off + (v(xdut.V1)[final] lt -0.01) + (v(xdut.V2)[final] lt -0.01) + (v(xdut.V1)[final] gt top) + (v(xdut.V2)[final] gt top)
if off gt 0
  echo "Error: the loop is off its operating point at the end of the run: VREF $&v(VREF)[final] V, ZF $&v(xdut.ZF)[final] V, V1 $&v(xdut.V1)[final] V, V2 $&v(xdut.V2)[final] V"
else
  wrdata wave.txt v(VREF) v(VDD)
end
.endc
.end
