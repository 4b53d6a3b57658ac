* Deliberately broken stand-in for vref_core with a VCAS port: VREF balances where
* core_vcas_standin.spice puts it, but the resistor tops V1 and V2 sit at top * VDD + offset, so that a
* case can put them just inside or just outside the supply while VREF stays clear of both rails.
.subckt vref_core VDD VSS VREF VCAS V1 V2 base=0.37 line=1e-3 tc1=0 tc2=0 top=0 offset=0
bv1 V1 VSS V = top * v(VDD) + offset + 0.3 * (v(VREF) - base)
bv2 V2 VSS V = top * v(VDD) + offset + 0.3 * (line * v(VDD) + tc1 * (temper - 27) + tc2 * (temper - 27) * (temper - 27))
bd1 D1 VSS V = v(VCAS) - 0.2
rd1 VDD D1 100k
bd2 D2 VSS V = v(VCAS) - 0.2
rd2 VDD D2 100k
rs2 S2 VSS 1k
.ends vref_core
