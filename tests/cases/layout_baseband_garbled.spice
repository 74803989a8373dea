* baseband with a truncated switch line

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
XMSQN_1
XMCGQN_1 QOUTN VCG XQN VSS sg13_lv_nmos w=20u l=0.26u ng=4
XMCGQN_2 QOUTN VCG XQN VSS sg13_lv_nmos w=20u l=0.26u ng=4
XMBQN_1 XQN VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XRLQN_1 VDD RLQN_1 VSS rppd w=1u l=13.5u
XRLQN_2 RLQN_1 RLQN_2 VSS rppd w=1u l=13.5u
XRLQN_3 RLQN_2 RLQN_3 VSS rppd w=1u l=13.5u
XRLQN_4 RLQN_3 QOUTN VSS rppd w=1u l=13.5u
.ends baseband
