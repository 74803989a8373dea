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
VLOIP LOIP 0 pulse(0 {vdd} 0 2.5e-11 2.5e-11 1.79918032786885e-10 4.0983606557377e-10)
VLOIN LOIN 0 pulse(0 {vdd} 2.04918032786885e-10 2.5e-11 2.5e-11 1.79918032786885e-10 4.0983606557377e-10)
VLOQP LOQP 0 pulse(0 {vdd} 1.02459016393443e-10 2.5e-11 2.5e-11 1.79918032786885e-10 4.0983606557377e-10)
VLOQN LOQN 0 pulse(0 {vdd} 3.07377049180328e-10 2.5e-11 2.5e-11 1.79918032786885e-10 4.0983606557377e-10)
VDD VDD 0 {vdd}
XDUT RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD 0 rxfe
CLIOUTP IOUTP 0 1p
CLIOUTN IOUTN 0 1p
CLQOUTP QOUTP 0 1p
CLQOUTN QOUTN 0 1p

.option method=gear minbreak=1e-13
.tran 5p 1.05e-06 0 5e-12
.control
set num_threads=1
save v(IOUTP) v(IOUTN) v(QOUTP) v(QOUTN)
run
wrdata gain.dat v(IOUTP,IOUTN) v(QOUTP,QOUTN)
.endc
.end
