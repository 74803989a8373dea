* lnta_pair with one gate RFIN for the nmos of both paths, as the schematic had it before GNI and GNQ

.subckt lnta_pair RFIN PGI PGQ OUTI OUTQ VDD VSS
XMN1_1 OUTI RFIN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMP1_1 OUTI PGI VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN2_1 OUTQ RFIN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMP2_1 OUTQ PGQ VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XRF1 OUTI RFIN VSS rppd w=0.5u l=4u
XRF2 OUTQ RFIN VSS rppd w=0.5u l=4u
.ends lnta_pair
