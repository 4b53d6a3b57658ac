* Deliberately broken stand-in for vref_core: the M1 branch is open, so V1 sits at VSS below V2 at
* every supply and temperature, and no VREF inside the supply can balance the core.
.subckt vref_core VDD VSS VREF V1 V2 base=0.6 line=1e-3 tc1=0 tc2=0
rv1 V1 VSS 100k
bv2 V2 VSS V = 0.3 * (base + line * v(VDD) + tc1 * (temper - 27) + tc2 * (temper - 27) * (temper - 27))
rd1 VDD D1 100k
rd1b D1 VSS 100k
rd2 VDD D2 100k
rd2b D2 VSS 100k
rs2 S2 VSS 1k
.ends vref_core
