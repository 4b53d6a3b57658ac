* Stand-in for vref_core whose balance point jumps above VDD at -8 C alone, as mismatch sample 204
* of the f9eec8d core did in the old core bench. Elsewhere it behaves as core_standin.spice.
.subckt vref_core VDD VSS VREF V1 V2 base=0.6 line=1e-3 tc1=0 tc2=0
ev1 V1 VSS VREF VSS 0.3
bv2 V2 VSS V = 0.3 * (base + line * v(VDD) + tc1 * (temper - 27) + tc2 * (temper - 27) * (temper - 27) + (abs(temper + 8) < 0.5 ? 1 : 0))
rd1 VDD D1 100k
rd1b D1 VSS 100k
rd2 VDD D2 100k
rd2b D2 VSS 100k
rs2 S2 VSS 1k
.ends vref_core
