* rxfe stand-in for the rx bench tests: one self-biased nmos stage, four switches on its output
* and an RC load on each baseband pin, so that a short noise run costs seconds

.subckt rxfe RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD VSS
RDC RFIN VSS 200
CC G RFIN 2p
XRF OUT G VSS rppd w=1u l=20u
XMN OUT G VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
RL VDD OUT 1k
XSIP OUT LOIP IOUTP VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSIN OUT LOIN IOUTN VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSQP OUT LOQP QOUTP VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSQN OUT LOQN QOUTN VSS sg13_lv_nmos w=10u l=0.13u ng=2
RIP IOUTP VSS 20k
RIN IOUTN VSS 20k
RQP QOUTP VSS 20k
RQN QOUTN VSS 20k
CIP IOUTP VSS 0.4p
CIN IOUTN VSS 0.4p
CQP QOUTP VSS 0.4p
CQN QOUTN VSS 0.4p
.ends rxfe
