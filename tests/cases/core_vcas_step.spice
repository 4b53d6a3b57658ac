* Stand-in for vref_core with a VCAS port whose balance point jumps to peak at one temperature,
* celsius, alone. Elsewhere it behaves as core_vcas_standin.spice. A peak near a rail makes the core
* bench land in its temperature sweep there and nowhere else.
.subckt vref_core VDD VSS VREF VCAS V1 V2 base=0.37 line=1e-3 tc1=0 tc2=0 peak=1.5 celsius=-8
ev1 V1 VSS VREF VSS 0.3
bv2 V2 VSS V = 0.3 * (abs(temper - celsius) < 0.5 ? peak : base + line * v(VDD) + tc1 * (temper - 27) + tc2 * (temper - 27) * (temper - 27))
bd1 D1 VSS V = v(VCAS) - 0.2
rd1 VDD D1 100k
bd2 D2 VSS V = v(VCAS) - 0.2
rd2 VDD D2 100k
rs2 S2 VSS 1k
.ends vref_core
