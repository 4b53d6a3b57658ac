* Stand-in for vref_core with a VCAS port in tests of benches/core_vcas.sp: VREF balances as in
* core_standin.spice, and each drain sits 0.2 V under VCAS, as a cascode source would.
.subckt vref_core VDD VSS VREF VCAS V1 V2 base=0.37 line=1e-3 tc1=0 tc2=0
ev1 V1 VSS VREF VSS 0.3
bv2 V2 VSS V = 0.3 * (base + line * v(VDD) + tc1 * (temper - 27) + tc2 * (temper - 27) * (temper - 27))
bd1 D1 VSS V = v(VCAS) - 0.2
rd1 VDD D1 100k
bd2 D2 VSS V = v(VCAS) - 0.2
rd2 VDD D2 100k
rs2 S2 VSS 1k
.ends vref_core
