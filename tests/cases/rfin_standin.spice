* Stand-in for rxfe at RFIN: 200 ohm in parallel with 0.5 pF, and nothing on the other ports
.subckt rxfe RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD VSS
RIN RFIN VSS 200
CIN RFIN VSS 0.5p
RIP IOUTP VSS 1k
RIN2 IOUTN VSS 1k
RQP QOUTP VSS 1k
RQN QOUTN VSS 1k
.ends rxfe
