* iw_resonator: bench model of the crystal, motional branch and shunt
.subckt iw_resonator XTAL VSS rs=100 cshunt=30p
Lm XTAL m1 199u
Cm m1 m2 7.96p
Rm m2 VSS {rs}
C0 XTAL VSS {cshunt}
.ends
