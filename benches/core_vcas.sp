* vref_core with a VCAS port, behavioural amplifier and follower-gate stand-ins: VREF, branch current, line and temperature
.csparam vlo = {vdd_lo}
.csparam vhi = {vdd_hi}

vsup VDD 0 dc {vdd}
xdut VDD 0 VREF VCAS V1 V2 vref_core

* amplifier and follower-gate stand-ins, never part of the cell
bamp VREF 0 V = max(0, min(v(VDD), 0.5 + 1e5 * (v(V2) - v(V1))))
bcas VCAS 0 V = min(v(VDD), v(VREF) + 0.25)

* The core also settles with no current in it; start the operating point near the running state
.nodeset v(VREF)=0.37 v(VCAS)=0.62 v(V1)=0.2 v(V2)=0.2 v(xdut.D1)=0.43 v(xdut.D2)=0.47 v(xdut.S2)=0.24

.control
set num_threads=1
op
let vref_v = v(VREF)
let ibranch_ua = -i(vsup) / 2 * 1e6
echo "vref_v = $&vref_v"
echo "ibranch_ua = $&ibranch_ua"

* headroom of cascodes and input pair, drain to source
let casc_vds_mv = min(v(VDD) - v(xdut.D1), v(VDD) - v(xdut.D2)) * 1e3
let input_vds_mv = min(v(xdut.D1) - v(V1), v(xdut.D2) - v(xdut.S2)) * 1e3
echo "casc_vds_mv = $&casc_vds_mv"
echo "input_vds_mv = $&input_vds_mv"

* line, vdd_lo to vdd_hi
dc vsup $&vlo $&vhi 0.02
let line_mv_per_v = (vecmax(v(VREF)) - vecmin(v(VREF))) / ($&vhi - $&vlo) * 1e3
echo "line_mv_per_v = $&line_mv_per_v"

* temperature, -20 to 85 C in 1 C steps; index 47 is 27 C
dc temp -20 85 1
let vref_t = v(VREF)
let tc_ppm = (vecmax(vref_t) - vecmin(vref_t)) / (vref_t[47] * 105) * 1e6
echo "tc_ppm = $&tc_ppm"
.endc
.end
