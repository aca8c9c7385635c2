overdrive: the rated input of 0 dBm available, against Pc + 6 dB
.include ../design/tahbias.spice
.param vs=0.001
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd_logic}
ven ensrc 0 {vdd_logic}
ren ensrc en 1k
vsrc s 0 dc 0 ac 1 sin(0 {vs} 5.8e9)
rsrc s rfin 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50

* awake state as the starting guess
.nodeset v(xdut.vddb)={vdd} v(xdut.pd)=0 v(xdut.dcol)=1.2 v(xdut.col)={vdd}
+ v(xdut.base)=0.8 v(xdut.ref)=0.8 v(xdut.nodea)=0.9 v(vbadj)=0.5 v(xdut.xout_pair.mid)=1.05
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

ac lin 1 5.8e9 5.8e9
let pc = 4 - db(2*v(rfout))
set pcval = "$&pc"

* written nodes: rf, supply, enable, bias nodes, every hbt terminal, every sg13_lv terminal
set nodes = ( v(s) v(rfout) i(vdd) v(en) v(vlogic) v(xdut.nodea) v(xdut.avep) v(xdut.vddb) v(xdut.ref) )
set nodes = ( $nodes v(xdut.dete) v(xdut.xbias_gen.p) v(xdut.xbias_gen.q) v(xdut.pd) v(xdut.col) v(xdut.dbias) )
set nodes = ( $nodes v(xdut.xpd_sw.enb) v(xdut.xpd_sw.en_lv) v(xdut.xpd_sw.pd_lv) v(xdut.xpd_sw.dgate) )
set nodes = ( $nodes v(xdut.xpd_sw.pdb) v(xdut.xpd_sw.nor1) v(xdut.xpd_sw.cl_lv) )
set nodes = ( $nodes v(xdut.base) v(xdut.xout_pair.mid) v(xdut.xout_pair.tbb) v(xdut.xout_pair.eref) )
set nodes = ( $nodes v(xdut.xout_pair.e0) v(xdut.xout_pair.e1) v(xdut.xout_pair.e2) v(xdut.xout_pair.e3) )
set nodes = ( $nodes v(xdut.xout_pair.e4) v(xdut.xout_pair.e5) v(xdut.xout_pair.e6) v(xdut.xout_pair.e7) )
set nodes = ( $nodes v(xdut.xout_pair.e8) v(xdut.xout_pair.e9) v(xdut.xout_pair.e10) v(xdut.xout_pair.e11) )
set nodes = ( $nodes v(xdut.xout_pair.e12) v(xdut.xout_pair.e13) v(xdut.xout_pair.e14) v(xdut.xout_pair.e15) )
set nodes = ( $nodes v(xdut.xout_pair.cb) v(xdut.xdrv.e) v(xdut.xdrv.e2) v(xdut.xdrv.b) v(xdut.xdrv.eb) )
set nodes = ( $nodes v(xdut.dcol) v(xdut.xbias_gen.dc) v(xdut.xbias_gen.ed) v(xdut.xbias_gen.eb) )
set nodes = ( $nodes v(xdut.xbias_gen.db) v(xdut.xbias_gen.et) v(xdut.xbias_gen.dbt) )

* pc + 6 db
let a = 2*sqrt(2*50*1e-3*10^(($pcval + 6)/10))
alterparam vs = $&a
reset
save $nodes
tran 4p 45n 0 4p
wrdata overdrive_pc6.txt $nodes

* rated input, 0 dbm available
alterparam vs = 0.632456
reset
save $nodes
tran 4p 45n 0 4p
wrdata overdrive_rated.txt $nodes
.endc
.end
