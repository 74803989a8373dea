* Linear stand-in for rxfe: 50 ohm at RFIN and an ideal mixer whose differential IF output is the
* RFIN amplitude itself, so the conversion gain is set by the bench's source network alone.
.subckt rxfe RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD VSS
RIN RFIN VSS 50
BIP IOUTP VSS v=v(RFIN)*cos(2*pi*2.44e9*time)
BIN IOUTN VSS v=-v(RFIN)*cos(2*pi*2.44e9*time)
BQP QOUTP VSS v=v(RFIN)*sin(2*pi*2.44e9*time)
BQN QOUTN VSS v=-v(RFIN)*sin(2*pi*2.44e9*time)
.ends rxfe
