* mim_unit with the MIM capacitance counted a second time from the top plate to ground
.subckt mim_unit TOP BOTTOM WIRE VSS
XC1 TOP BOTTOM cap_cmim w=2e-05 l=2e-05
C1 TOP VSS 0.6p
C2 TOP WIRE 0.8f
C3 BOTTOM WIRE 12f
C4 WIRE VSS 3f
.ends mim_unit
