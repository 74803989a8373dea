*** A ptap1 whose two nets are both ports, as a short between VSS and VDD would extract
.SUBCKT inv OUT IN VDD VSS
X$1 VSS VDD ptap1
X$3 OUT IN VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Cext_1 IN OUT 0.0123f
.ENDS inv
