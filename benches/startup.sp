* vref_top startup: VDD ramps from 0 V to the corner's supply with no initial condition
* gimlet_vref.bench puts the corner's header, the netlist, the run's parameters and its supply ramp
* ahead of this deck, and reads the start-up time and the settled VREF from wave.txt

bclk CLK 0 V = v(VDD) * v(CKN)
vckn CKN 0 pulse(0 1 {clk_delay} {clk_edge} {clk_edge} {clk_high} {clk_period})
xdut VDD 0 CLK VREF vref_top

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
