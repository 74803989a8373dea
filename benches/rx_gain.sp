* rx gain run of rxfe, tones at fLO +- 1, 2 and 3 MHz, written by lulgm netlist from designs/rxfe.toml at fLO 2.44 GHz and IF 2 MHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/rxfe.spice
.param vdd=1.2

.param prf=-60
.param vemf={2*sqrt(2*50*pwr(10,(prf-30)/10))}
VRF src src1 dc 0 sin(0 {vemf} 2441000000)
VRF1 src1 src2 dc 0 sin(0 {vemf} 2439000000)
VRF2 src2 src3 dc 0 sin(0 {vemf} 2442000000)
VRF3 src3 src4 dc 0 sin(0 {vemf} 2438000000)
VRF4 src4 src5 dc 0 sin(0 {vemf} 2443000000)
VRF5 src5 0 dc 0 sin(0 {vemf} 2437000000)
RS src rs_out 50
CBLOCK rs_out blk 100p
LBW blk RFIN 7n
BLOIP LOIP 0 v={vdd}*min(1,max(0,min(((time+4.098361e-10)-4.098361e-10*floor((time+4.098361e-10)/4.098361e-10))/2.5e-11,(2.299180e-10-((time+4.098361e-10)-4.098361e-10*floor((time+4.098361e-10)/4.098361e-10)))/2.5e-11)))
BLOIN LOIN 0 v={vdd}*min(1,max(0,min(((time+2.049180e-10)-4.098361e-10*floor((time+2.049180e-10)/4.098361e-10))/2.5e-11,(2.299180e-10-((time+2.049180e-10)-4.098361e-10*floor((time+2.049180e-10)/4.098361e-10)))/2.5e-11)))
BLOQP LOQP 0 v={vdd}*min(1,max(0,min(((time+3.073770e-10)-4.098361e-10*floor((time+3.073770e-10)/4.098361e-10))/2.5e-11,(2.299180e-10-((time+3.073770e-10)-4.098361e-10*floor((time+3.073770e-10)/4.098361e-10)))/2.5e-11)))
BLOQN LOQN 0 v={vdd}*min(1,max(0,min(((time+1.024590e-10)-4.098361e-10*floor((time+1.024590e-10)/4.098361e-10))/2.5e-11,(2.299180e-10-((time+1.024590e-10)-4.098361e-10*floor((time+1.024590e-10)/4.098361e-10)))/2.5e-11)))
VDD VDD 0 {vdd}
XDUT RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD 0 rxfe
CLIOUTP IOUTP 0 1p
CLIOUTN IOUTN 0 1p
CLQOUTP QOUTP 0 1p
CLQOUTN QOUTN 0 1p

.option method=gear
.tran 5p 1.05e-06 0 5e-12
.control
set num_threads=1
save v(IOUTP) v(IOUTN) v(QOUTP) v(QOUTN)
run
wrdata gain.dat v(IOUTP,IOUTN) v(QOUTP,QOUTN)
.endc
.end
