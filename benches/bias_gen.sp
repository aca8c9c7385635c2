bias_gen: reference current at idle and with a full-power swing on the sense input
* the undrawn neighbours are simulated from their schematics
.include ../design/ind.spice
.include ../design/match_int.spice
.include ../design/match_out.spice
.include ../design/drv.spice
.param amp=0
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd_logic}
ven ensrc 0 {vdd_logic}
ren ensrc en 1k

* the driver collector: 1.2 v through about its own 200 ohm, with the interstage as its load
vsense senser 0 dc 1.2 sin(1.2 {amp} 5.8e9)
rsense senser sense 200
xbias_gen sense nodea avep ref dete vbadj vddb pd vdd 0 dbias bias_gen
xpd_sw en vlogic vdd 0 vddb pd nodea avep ref dete pd_sw
xmatch_int sense base 0 match_int
xout_pair base col ref vddb 0 out_pair
xmatch_out col rfout vdd 0 match_out
rload rfout 0 50

* the driver takes dbias into bref, and its collector has a load of its own, since the source
* above stands for it at the sense input
xdrv rfin_drv col_drv vddb vdd 0 dbias drv
rrfin_drv rfin_drv 0 50
rcol_drv vddb col_drv 200
.control
set num_threads=1
save v(avep) v(ref) v(sense)
tran 10p 30n
let drop = v(avep)-v(ref)
meas tran drop_idle avg drop from=25n to=30n
set idle = "$&drop_idle"
alterparam amp = 0.6
reset
save v(avep) v(ref) v(sense)
tran 10p 30n
let drop = v(avep)-v(ref)
meas tran drop_full avg drop from=25n to=30n
let rise_ratio = drop_full/$idle
print rise_ratio
.endc
.end
