* vref_core with a VCAS port, behavioural amplifier and follower-gate stand-ins: VREF, branch current, line and temperature
.csparam vlo = {vdd_lo}
.csparam vhi = {vdd_hi}

vsup VDD 0 dc {vdd}
xdut VDD 0 VREF VCAS V1 V2 vref_core

* amplifier and follower-gate stand-ins, never part of the cell
* As in benches/core.sp, VREF is driven by a transconductor into 1k with no clamp, about 0.37 V, the
* SG13G2 operating point. A point with VREF near a rail is an error below, never a figure.
bamp 0 VREF I = 1e-3 * (0.37 + 1e5 * (v(V2) - v(V1)))
ramp VREF 0 1k
bcas VCAS 0 V = min(v(VDD), v(VREF) + 0.25)

* The core also settles with no current in it; start the operating point near the running state
.nodeset v(VREF)=0.37 v(VCAS)=0.62 v(V1)=0.2 v(V2)=0.2 v(xdut.D1)=0.43 v(xdut.D2)=0.47 v(xdut.S2)=0.24

* At the default reltol VREF wanders by up to 0.3 mV along the sweeps, 1.3 ppm/C of box TC and 0.6 mV/V of line at ff_hot
.option reltol=1e-6

.control
set num_threads=1

* points off the operating point: VREF at a rail, or a tap outside the supply
set rail = 0.01
define offpoint(ref, supply, one, two) (ref lt $rail) + (ref gt supply - $rail) + (one lt -$rail) + (two lt -$rail) + (one gt supply) + (two gt supply)

op
let vref_v = v(VREF)
let ibranch_ua = -i(vsup) / 2 * 1e6
set vref_v = $&vref_v
set ibranch_ua = $&ibranch_ua

* headroom of cascodes and input pair, drain to source
let casc_vds_mv = min(v(VDD) - v(xdut.D1), v(VDD) - v(xdut.D2)) * 1e3
let input_vds_mv = min(v(xdut.D1) - v(V1), v(xdut.D2) - v(xdut.S2)) * 1e3
set casc_vds_mv = $&casc_vds_mv
set input_vds_mv = $&input_vds_mv

if offpoint(v(VREF), v(VDD), v(V1), v(V2)) gt 0
  echo "Error: the core left its operating point in the op analysis, with VREF within $rail V of a rail or V1, V2 outside the supply"
  set landed
end

* line, vdd_lo to vdd_hi
dc vsup $&vlo $&vhi 0.02
let line_mv_per_v = (vecmax(v(VREF)) - vecmin(v(VREF))) / ($&vhi - $&vlo) * 1e3
set line_mv_per_v = $&line_mv_per_v
let off = offpoint(v(VREF), v(VDD), v(V1), v(V2))
if vecmax(off) gt 0
  let index = 0
  while off[index] eq 0
    let index = index + 1
  end
  let supply = v(VDD)[index]
  echo "Error: the core left its operating point in the supply sweep at VDD = $&supply V, with VREF within $rail V of a rail or V1, V2 outside the supply"
  set landed
end

* temperature, -20 to 85 C in 1 C steps; index 47 is 27 C
dc temp -20 85 1
let vref_t = v(VREF)
let tc_ppm = (vecmax(vref_t) - vecmin(vref_t)) / (vref_t[47] * 105) * 1e6
set tc_ppm = $&tc_ppm
let off = offpoint(v(VREF), v(VDD), v(V1), v(V2))
if vecmax(off) gt 0
  let index = 0
  while off[index] eq 0
    let index = index + 1
  end
  let celsius = index - 20
  echo "Error: the core left its operating point in the temperature sweep at $&celsius C, with VREF within $rail V of a rail or V1, V2 outside the supply"
  set landed
end

* figures only from a core that stayed on its operating point
if $?landed eq 0
  echo "vref_v = $vref_v"
  echo "ibranch_ua = $ibranch_ua"
  echo "casc_vds_mv = $casc_vds_mv"
  echo "input_vds_mv = $input_vds_mv"
  echo "line_mv_per_v = $line_mv_per_v"
  echo "tc_ppm = $tc_ppm"
end
.endc
.end
