*** A labelled net that the schematic does not have
.SUBCKT inv OUT IN VDD VSS BIAS
X$3 OUT IN VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Cext_1 IN BIAS 0.0123f
.ENDS inv
