compress: small-signal gain, compression point, back-off current and headroom
.include ../design/tahbias.spice
.param pcdbm=-10
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd_logic}
ven ensrc 0 {vdd_logic}
ren ensrc en 1k

* the level in dB against pc: back-off, pc, and three steps of 2 dB that bracket the 1 dB point
* (near Pc + 3.8 dB at tt), one staircase with 0.5 ns ramps. The first two steps are longer, since
* the bias starts from idle and then climbs 10 dB; the post script reads the schedule back from
* v(offset).
voffset offset 0 pwl(0 -10 60n -10 60.5n 0 120n 0 120.5n 2 160n 2 160.5n 4 200n 4 200.5n 6 240n 6)
bstair stair 0 v = {2*sqrt(0.1)} * pow(10, (pcdbm + v(offset)) / 20) * sin(2*pi*5.8e9*time)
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

* small-signal gain
ac lin 1 5.8e9 5.8e9
wrdata compress_ac.txt real(v(rfout)) imag(v(rfout))
let pc = 4 - db(2*v(rfout))
print pc
* kept as a variable, since each transient makes a new current plot
set pcval = "$&pc"

set nodes = ( v(s) v(offset) v(rfout) i(vdd) v(vdd) v(xdut.col) v(xdut.xout_pair.mid) v(xdut.xout_pair.tb) )
set nodes = ( $nodes v(xdut.xout_pair.e0) v(xdut.xout_pair.e15) v(xdut.base) v(xdut.ref) v(xdut.xout_pair.eref) )
set nodes = ( $nodes v(xdut.dcol) v(xdut.xdrv.e) v(xdut.xdrv.b) v(xdut.dbias) v(xdut.xdrv.eb) )
set nodes = ( $nodes v(xdut.xbias_gen.dc) v(xdut.xbias_gen.ed) v(xdut.xbias_gen.et) v(xdut.nodea) )
set nodes = ( $nodes v(en) v(vlogic) v(xdut.avep) v(xdut.vddb) v(xdut.dete) v(xdut.xbias_gen.p) )
set nodes = ( $nodes v(xdut.xbias_gen.q) v(xdut.xpd_sw.enb) v(xdut.xpd_sw.en_lv) v(xdut.xpd_sw.pd_lv) v(xdut.xpd_sw.dgate) )
set nodes = ( $nodes v(xdut.xpd_sw.pdb) v(xdut.xpd_sw.nor1) v(xdut.xpd_sw.cl_lv) )

alterparam pcdbm = $pcval
reset
save $nodes
tran 4p 240n 0 4p
wrdata compress.txt $nodes
.endc
.end
