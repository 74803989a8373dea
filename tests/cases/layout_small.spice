* lnta_pair stand-in with two devices a path, for the layout generator's tests

.subckt lnta_pair GNI GNQ PGI PGQ OUTI OUTQ VDD VSS
XMN1_1 OUTI GNI VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMN1_2 OUTI GNI VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMP1_1 OUTI PGI VDD VDD sg13_lv_pmos
+ w=4u l=0.13u ng=2
XMP1_2 OUTI PGI VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN2_2 OUTQ GNQ VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMN2_1 OUTQ GNQ VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMP2_1 OUTQ PGQ VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMP2_2 OUTQ PGQ VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XRF1 OUTI GNI VSS rppd w=0.5u l=4u
XRF2 GNQ OUTQ VSS rppd w=0.5u l=4u
.ends lnta_pair
