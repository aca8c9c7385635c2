curve: gain and phase from Pc - 12 dB to Pc + 8 dB, past the 1 dB point at every corner, one staircase of 2 dB steps
.include ../design/tahbias.spice
.param pcdbm=-10 pushing=0
* the supply steps up by 20 mV at 60 ns in the pushing record only
vdd vdd 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd + 0.02*pushing})
vlogic vlogic 0 {vdd_logic}
ven ensrc 0 {vdd_logic}
ren ensrc en 1k

* the level in dB against pc, from a staircase with 0.5 ns ramps
* 45 ns a step: at slow_cold the bias creeps with a time constant near 15 ns near pc, and the last
* two 5 ns windows of each step must agree. The first step is longer, since the bias starts from
* idle. The post script reads the schedule back from v(offset).
voffset offset 0 pwl(0 -12 50n -12 50.5n -10 95n -10 95.5n -8 140n -8 140.5n -6 185n -6 185.5n -4
+ 230n -4 230.5n -2 275n -2 275.5n 0 320n 0 320.5n 2 365n 2 365.5n 4 410n 4 410.5n 6 455n 6 455.5n 8 500n 8)
bsrc stair 0 v = {2*sqrt(0.1)} * pow(10, (pcdbm + (1 - pushing) * v(offset)) / 20) * sin(2*pi*5.8e9*time)
vac s stair dc 0 ac 1
rsrc s rfin 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50

* awake state as the starting guess
* at ff, 1.9 V and 125 C the operating point from zero fails in the self-heating of npn13G2.
.nodeset v(xdut.vddb)={vdd} v(xdut.pd)=0 v(xdut.dcol)=1.2 v(xdut.col)={vdd}
+ v(xdut.base)=0.8 v(xdut.ref)=0.8 v(xdut.nodea)=0.9 v(vbadj)=0.5 v(xdut.xout_pair.mid)=1.05
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* small-signal gain and pc
ac lin 1 5.8e9 5.8e9
wrdata curve_ac.txt real(v(rfout)) imag(v(rfout))
let pc = 4 - db(2*v(rfout))
set pcval = "$&pc"
alterparam pcdbm = $pcval
reset

set nodes = ( v(s) v(offset) v(rfout) i(vdd) v(vdd) v(xdut.col) v(xdut.xout_pair.mid) v(xdut.xout_pair.tb) )
set nodes = ( $nodes v(xdut.xout_pair.e0) v(xdut.xout_pair.e15) v(xdut.base) v(xdut.ref) v(xdut.xout_pair.eref) )
set nodes = ( $nodes v(xdut.dcol) v(xdut.xdrv.e) v(xdut.xdrv.b) v(xdut.dbias) v(xdut.xdrv.eb) )
set nodes = ( $nodes v(xdut.xbias_gen.dc) v(xdut.xbias_gen.ed) v(xdut.xbias_gen.et) v(xdut.nodea) )
set nodes = ( $nodes v(en) v(vlogic) v(xdut.avep) v(xdut.vddb) v(xdut.dete) v(xdut.xbias_gen.p) )
set nodes = ( $nodes v(xdut.xbias_gen.q) v(xdut.xpd_sw.enb) v(xdut.xpd_sw.en_lv) v(xdut.xpd_sw.pd_lv) v(xdut.xpd_sw.dgate) )
set nodes = ( $nodes v(xdut.xpd_sw.pdb) v(xdut.xpd_sw.nor1) v(xdut.xpd_sw.cl_lv) )
save $nodes
tran 4p 500n 0 4p
wrdata curve.txt $nodes

* supply pushing at pc: 60 ns to settle from idle, then the step
alterparam pushing = 1
reset
save v(s) v(rfout) v(vdd)
tran 4p 80n 0 4p
wrdata curve_pushing.txt v(s) v(rfout) v(vdd)
.endc
.end
