*** Two port labels on one net, which KLayout names IN|EN
.SUBCKT inv OUT IN|EN VDD VSS
X$3 OUT IN|EN VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Cext_1 IN|EN OUT 0.0123f
.ENDS inv
