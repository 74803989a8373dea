* startup bench of rxfe, written by lulgm netlist from designs/rxfe.toml at fLO 2.44 GHz and IF 2 MHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/rxfe.spice
.param vdd=1.2

VRAMP VDD 0 pwl(0 {vstart} {tramp} {vdd})
.param tramp=1u vstart={vdd}
XDUT RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD 0 rxfe
RSRC RFIN blk 50
CBLOCK blk 0 100p
VLOIP LOIP 0 0
VLOIN LOIN 0 0
VLOQP LOQP 0 0
VLOQN LOQN 0 0
CLIOUTP IOUTP 0 1p
CLIOUTN IOUTN 0 1p
CLQOUTP QOUTP 0 1p
CLQOUTN QOUTN 0 1p

.control
set num_threads=1
op
let idd_op = -i(vramp)
let tia_op = v(vdd) - v(ioutp)
set idd_op = $&idd_op
set tia_op = $&tia_op
alterparam tramp=1e-06
alterparam vstart=0
reset
tran 1e-8 5e-06 0 1e-7 uic
meas tran idd_fast avg i(vramp) from=4e-06 to=5e-06
meas tran out_fast avg v(ioutp) from=4e-06 to=5e-06
meas tran vdd_fast avg v(vdd) from=4e-06 to=5e-06
let ratio = -idd_fast/$idd_op
set fast_idd = $&ratio
let ratio = (vdd_fast - out_fast)/$tia_op
set fast_tia = $&ratio
alterparam tramp=0.0001
alterparam vstart=0
reset
tran 1e-8 0.000302 0 1e-7 uic
meas tran idd_slow avg i(vramp) from=0.000301 to=0.000302
meas tran out_slow avg v(ioutp) from=0.000301 to=0.000302
meas tran vdd_slow avg v(vdd) from=0.000301 to=0.000302
let ratio = -idd_slow/$idd_op
set slow_idd = $&ratio
let ratio = (vdd_slow - out_slow)/$tia_op
set slow_tia = $&ratio
compose ratios values $fast_idd $fast_tia $slow_idd $slow_tia
let ratio_min = vecmin(ratios)
let ratio_max = vecmax(ratios)
print ratio_min ratio_max
.endc
.end
