* rxfe schematic, written by lulgm netlist from designs/rxfe.toml

.subckt lnta_pair GNI GNQ PGI PGQ OUTI OUTQ VDD VSS
XMN1_1 OUTI GNI VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMN1_2 OUTI GNI VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMP1_1 OUTI PGI VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
XMP1_2 OUTI PGI VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
XRF1_1 OUTI GNI VSS rppd w=1u l=8u
XMN2_1 OUTQ GNQ VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMN2_2 OUTQ GNQ VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMP2_1 OUTQ PGQ VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
XMP2_2 OUTQ PGQ VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
XRF2_1 OUTQ GNQ VSS rppd w=1u l=8u
.ends lnta_pair

.subckt baseband OUTI OUTQ LOIP LOIN LOQP LOQN XIP XIN XQP XQN IOUTP IOUTN QOUTP QOUTN VCG VBN VDD VSS
XMSIP_1 OUTI LOIP XIP VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMCGIP_1 IOUTP VCG XIP VSS sg13_lv_nmos w=20u l=0.26u ng=4
XMCGIP_2 IOUTP VCG XIP VSS sg13_lv_nmos w=20u l=0.26u ng=4
XMBIP_1 XIP VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XRLIP_1 VDD RLIP_1 VSS rppd w=1u l=13.5u
XRLIP_2 RLIP_1 RLIP_2 VSS rppd w=1u l=13.5u
XRLIP_3 RLIP_2 RLIP_3 VSS rppd w=1u l=13.5u
XRLIP_4 RLIP_3 IOUTP VSS rppd w=1u l=13.5u
XMSIN_1 OUTI LOIN XIN VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMCGIN_1 IOUTN VCG XIN VSS sg13_lv_nmos w=20u l=0.26u ng=4
XMCGIN_2 IOUTN VCG XIN VSS sg13_lv_nmos w=20u l=0.26u ng=4
XMBIN_1 XIN VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XRLIN_1 VDD RLIN_1 VSS rppd w=1u l=13.5u
XRLIN_2 RLIN_1 RLIN_2 VSS rppd w=1u l=13.5u
XRLIN_3 RLIN_2 RLIN_3 VSS rppd w=1u l=13.5u
XRLIN_4 RLIN_3 IOUTN VSS rppd w=1u l=13.5u
XMSQP_1 OUTQ LOQP XQP VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMCGQP_1 QOUTP VCG XQP VSS sg13_lv_nmos w=20u l=0.26u ng=4
XMCGQP_2 QOUTP VCG XQP VSS sg13_lv_nmos w=20u l=0.26u ng=4
XMBQP_1 XQP VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XRLQP_1 VDD RLQP_1 VSS rppd w=1u l=13.5u
XRLQP_2 RLQP_1 RLQP_2 VSS rppd w=1u l=13.5u
XRLQP_3 RLQP_2 RLQP_3 VSS rppd w=1u l=13.5u
XRLQP_4 RLQP_3 QOUTP VSS rppd w=1u l=13.5u
XMSQN_1 OUTQ LOQN XQN VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMCGQN_1 QOUTN VCG XQN VSS sg13_lv_nmos w=20u l=0.26u ng=4
XMCGQN_2 QOUTN VCG XQN VSS sg13_lv_nmos w=20u l=0.26u ng=4
XMBQN_1 XQN VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XRLQN_1 VDD RLQN_1 VSS rppd w=1u l=13.5u
XRLQN_2 RLQN_1 RLQN_2 VSS rppd w=1u l=13.5u
XRLQN_3 RLQN_2 RLQN_3 VSS rppd w=1u l=13.5u
XRLQN_4 RLQN_3 QOUTN VSS rppd w=1u l=13.5u
.ends baseband

.subckt bias VBP VBN VCG VDD VSS
XMR1_1 VBR VBR VSS VSS sg13_lv_nmos w=20u l=1u ng=4
XMR2_1 P1 VBR NS VSS sg13_lv_nmos w=20u l=1u ng=4
XMR2_2 P1 VBR NS VSS sg13_lv_nmos w=20u l=1u ng=4
XMR2_3 P1 VBR NS VSS sg13_lv_nmos w=20u l=1u ng=4
XMR2_4 P1 VBR NS VSS sg13_lv_nmos w=20u l=1u ng=4
XRS_1 NS VSS VSS rppd w=0.5u l=17u
XMR3_1 P1 P1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMR3_2 P1 P1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMR4_1 VBR P1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMR4_2 VBR P1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMSU1_1 SX VSS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1
XMSU2_1 SX VBR VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMSU3_1 P1 SX VBR VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMRS_1 VBN P1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMRS_2 VBN P1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMBD_1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMBF_1 VBP VBN VSS VSS sg13_lv_nmos w=3.1u l=2u ng=1
XMPB_1 VBP VBP VDD VDD sg13_lv_pmos w=3.33u l=0.13u ng=1
XMRF_1 VCG P1 VDD VDD sg13_lv_pmos w=28u l=0.5u ng=7
XMRC_1 VCG VCG VCMR VSS sg13_lv_nmos w=18u l=0.26u ng=4
XMRL_1 VCMR VCMR VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends bias

.subckt capacitor_arrays RFIN GNI GNQ PGI PGQ XIP XIN XQP XQN VCG VBN VBP VDD VSS
XCCNI_1 GNI RFIN cap_cmim w=20u l=20u
XCCNI_2 GNI RFIN cap_cmim w=20u l=20u
XCCPI_1 PGI RFIN cap_cmim w=20u l=20u
XCCNQ_1 GNQ RFIN cap_cmim w=20u l=20u
XCCNQ_2 GNQ RFIN cap_cmim w=20u l=20u
XCCPQ_1 PGQ RFIN cap_cmim w=20u l=20u
XCMIP_1 XIP VSS cap_cmim w=20u l=20u
XCMIP_2 XIP VSS cap_cmim w=20u l=20u
XCMIP_3 XIP VSS cap_cmim w=20u l=20u
XCMIP_4 XIP VSS cap_cmim w=20u l=20u
XCMIP_5 XIP VSS cap_cmim w=20u l=20u
XCMIP_6 XIP VSS cap_cmim w=20u l=20u
XCMIP_7 XIP VSS cap_cmim w=20u l=20u
XCMIP_8 XIP VSS cap_cmim w=20u l=20u
XCMIP_9 XIP VSS cap_cmim w=20u l=20u
XCMIP_10 XIP VSS cap_cmim w=20u l=20u
XCMIP_11 XIP VSS cap_cmim w=20u l=20u
XCMIP_12 XIP VSS cap_cmim w=20u l=20u
XCMIP_13 XIP VSS cap_cmim w=20u l=20u
XCMIP_14 XIP VSS cap_cmim w=20u l=20u
XCMIP_15 XIP VSS cap_cmim w=20u l=20u
XCMIN_1 XIN VSS cap_cmim w=20u l=20u
XCMIN_2 XIN VSS cap_cmim w=20u l=20u
XCMIN_3 XIN VSS cap_cmim w=20u l=20u
XCMIN_4 XIN VSS cap_cmim w=20u l=20u
XCMIN_5 XIN VSS cap_cmim w=20u l=20u
XCMIN_6 XIN VSS cap_cmim w=20u l=20u
XCMIN_7 XIN VSS cap_cmim w=20u l=20u
XCMIN_8 XIN VSS cap_cmim w=20u l=20u
XCMIN_9 XIN VSS cap_cmim w=20u l=20u
XCMIN_10 XIN VSS cap_cmim w=20u l=20u
XCMIN_11 XIN VSS cap_cmim w=20u l=20u
XCMIN_12 XIN VSS cap_cmim w=20u l=20u
XCMIN_13 XIN VSS cap_cmim w=20u l=20u
XCMIN_14 XIN VSS cap_cmim w=20u l=20u
XCMIN_15 XIN VSS cap_cmim w=20u l=20u
XCMQP_1 XQP VSS cap_cmim w=20u l=20u
XCMQP_2 XQP VSS cap_cmim w=20u l=20u
XCMQP_3 XQP VSS cap_cmim w=20u l=20u
XCMQP_4 XQP VSS cap_cmim w=20u l=20u
XCMQP_5 XQP VSS cap_cmim w=20u l=20u
XCMQP_6 XQP VSS cap_cmim w=20u l=20u
XCMQP_7 XQP VSS cap_cmim w=20u l=20u
XCMQP_8 XQP VSS cap_cmim w=20u l=20u
XCMQP_9 XQP VSS cap_cmim w=20u l=20u
XCMQP_10 XQP VSS cap_cmim w=20u l=20u
XCMQP_11 XQP VSS cap_cmim w=20u l=20u
XCMQP_12 XQP VSS cap_cmim w=20u l=20u
XCMQP_13 XQP VSS cap_cmim w=20u l=20u
XCMQP_14 XQP VSS cap_cmim w=20u l=20u
XCMQP_15 XQP VSS cap_cmim w=20u l=20u
XCMQN_1 XQN VSS cap_cmim w=20u l=20u
XCMQN_2 XQN VSS cap_cmim w=20u l=20u
XCMQN_3 XQN VSS cap_cmim w=20u l=20u
XCMQN_4 XQN VSS cap_cmim w=20u l=20u
XCMQN_5 XQN VSS cap_cmim w=20u l=20u
XCMQN_6 XQN VSS cap_cmim w=20u l=20u
XCMQN_7 XQN VSS cap_cmim w=20u l=20u
XCMQN_8 XQN VSS cap_cmim w=20u l=20u
XCMQN_9 XQN VSS cap_cmim w=20u l=20u
XCMQN_10 XQN VSS cap_cmim w=20u l=20u
XCMQN_11 XQN VSS cap_cmim w=20u l=20u
XCMQN_12 XQN VSS cap_cmim w=20u l=20u
XCMQN_13 XQN VSS cap_cmim w=20u l=20u
XCMQN_14 XQN VSS cap_cmim w=20u l=20u
XCMQN_15 XQN VSS cap_cmim w=20u l=20u
XC1I_1 XIP XIN cap_cmim w=20u l=20u
XC1I_2 XIP XIN cap_cmim w=20u l=20u
XC1I_3 XIP XIN cap_cmim w=20u l=20u
XC1I_4 XIP XIN cap_cmim w=20u l=20u
XC1I_5 XIP XIN cap_cmim w=20u l=20u
XC1I_6 XIP XIN cap_cmim w=20u l=20u
XC1I_7 XIP XIN cap_cmim w=20u l=20u
XC1I_8 XIP XIN cap_cmim w=20u l=20u
XC1I_9 XIP XIN cap_cmim w=20u l=20u
XC1I_10 XIP XIN cap_cmim w=20u l=20u
XC1I_11 XIP XIN cap_cmim w=20u l=20u
XC1I_12 XIP XIN cap_cmim w=20u l=20u
XC1I_13 XIP XIN cap_cmim w=20u l=20u
XC1I_14 XIP XIN cap_cmim w=20u l=20u
XC1I_15 XIP XIN cap_cmim w=20u l=20u
XC1I_16 XIP XIN cap_cmim w=20u l=20u
XC1I_17 XIP XIN cap_cmim w=20u l=20u
XC1I_18 XIP XIN cap_cmim w=20u l=20u
XC1I_19 XIP XIN cap_cmim w=20u l=20u
XC1I_20 XIP XIN cap_cmim w=20u l=20u
XC1Q_1 XQP XQN cap_cmim w=20u l=20u
XC1Q_2 XQP XQN cap_cmim w=20u l=20u
XC1Q_3 XQP XQN cap_cmim w=20u l=20u
XC1Q_4 XQP XQN cap_cmim w=20u l=20u
XC1Q_5 XQP XQN cap_cmim w=20u l=20u
XC1Q_6 XQP XQN cap_cmim w=20u l=20u
XC1Q_7 XQP XQN cap_cmim w=20u l=20u
XC1Q_8 XQP XQN cap_cmim w=20u l=20u
XC1Q_9 XQP XQN cap_cmim w=20u l=20u
XC1Q_10 XQP XQN cap_cmim w=20u l=20u
XC1Q_11 XQP XQN cap_cmim w=20u l=20u
XC1Q_12 XQP XQN cap_cmim w=20u l=20u
XC1Q_13 XQP XQN cap_cmim w=20u l=20u
XC1Q_14 XQP XQN cap_cmim w=20u l=20u
XC1Q_15 XQP XQN cap_cmim w=20u l=20u
XC1Q_16 XQP XQN cap_cmim w=20u l=20u
XC1Q_17 XQP XQN cap_cmim w=20u l=20u
XC1Q_18 XQP XQN cap_cmim w=20u l=20u
XC1Q_19 XQP XQN cap_cmim w=20u l=20u
XC1Q_20 XQP XQN cap_cmim w=20u l=20u
XCDG_1 VCG VSS cap_cmim w=20u l=20u
XCDN_1 VBN VSS cap_cmim w=20u l=20u
XCDP_1 VDD VBP cap_cmim w=20u l=20u
.ends capacitor_arrays

.subckt rxfe RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD VSS
XLNTA GNI GNQ PGI PGQ OUTI OUTQ VDD VSS lnta_pair
XBASEBAND OUTI OUTQ LOIP LOIN LOQP LOQN XIP XIN XQP XQN IOUTP IOUTN QOUTP QOUTN VCG VBN VDD VSS baseband
XBIAS VBP VBN VCG VDD VSS bias
XCAPACITORS RFIN GNI GNQ PGI PGQ XIP XIN XQP XQN VCG VBN VBP VDD VSS capacitor_arrays
XRBI_1 VBP PGI VSS rppd w=0.5u l=40u
XRBQ_1 VBP PGQ VSS rppd w=0.5u l=40u
XRDC_1 RFIN VSS VSS rppd w=0.5u l=40u
.ends rxfe
