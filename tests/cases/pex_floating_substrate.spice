*** The substrate reaches no ptap1, so it stays a port of its own
.SUBCKT inv OUT IN VDD VSS sub!
X$3 OUT IN VSS sub! sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Cext_1 IN OUT 0.0123f
.ENDS inv
