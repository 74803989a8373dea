*** A subcell left in the layout, which kpex extracts as a subcircuit call
.SUBCKT half A Y VSS
X$1 Y A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
.ENDS half
.SUBCKT inv OUT IN VDD VSS
X$2 IN OUT VSS half
Cext_1 IN OUT 0.0123f
.ENDS inv
