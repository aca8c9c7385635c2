burst_low: two wakes at -30 dBm, first with node A at 0 V as VDD_LOGIC returns, then after a gap
.include ../design/tahbias.spice
.param vs=0.001
vdd vdd 0 {vdd}

* logic supply returns at 19 ns, and EN rises with it
vlogic vlogic 0 dc {vdd_logic} pwl(0 0 19n 0 20n {vdd_logic})
ven ensrc 0 dc {vdd_logic}
+ pwl(0 0 20n 0 20.1n {vdd_logic} 120n {vdd_logic} 120.1n 0 150n 0 150.1n {vdd_logic})
ren ensrc en 1k

vsrc s 0 dc 0 ac 1 sin(0 {vs} 5.8e9)
rsrc s rfin 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50

* power-down state as the starting guess of the transient
.nodeset v(xdut.vddb)=0 v(xdut.pd)={vdd} v(xdut.xpd_sw.shift)={vdd} v(xdut.dcol)={vdd} v(xdut.col)={vdd}
+ v(xdut.nodea)=0 v(xdut.ref)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

let a = 2*sqrt(2*50*1e-3*10^(-30/10))
alterparam vs = $&a
reset

set nodes = ( v(s) v(rfout) i(vdd) v(en) v(vlogic) v(xdut.nodea) v(xdut.avep) v(xdut.vddb) v(xdut.ref) )
set nodes = ( $nodes v(xdut.dete) v(xdut.xbias_gen.p) v(xdut.xbias_gen.q) v(xdut.base) v(xdut.dbias) )
set nodes = ( $nodes v(xdut.xpd_sw.enb) v(xdut.xpd_sw.en_lv) v(xdut.xpd_sw.pd_lv) v(xdut.xpd_sw.dgate) )
set nodes = ( $nodes v(xdut.xpd_sw.pdb) v(xdut.xpd_sw.nor1) v(xdut.xpd_sw.cl_lv) )
set nodes = ( $nodes v(xdut.col) v(xdut.xout_pair.mid) v(xdut.xout_pair.eref) )
set nodes = ( $nodes v(xdut.xout_pair.e0) v(xdut.xout_pair.e1) v(xdut.xout_pair.e2) v(xdut.xout_pair.e3) )
set nodes = ( $nodes v(xdut.xout_pair.e4) v(xdut.xout_pair.e5) v(xdut.xout_pair.e6) v(xdut.xout_pair.e7) )
set nodes = ( $nodes v(xdut.xout_pair.e8) v(xdut.xout_pair.e9) v(xdut.xout_pair.e10) v(xdut.xout_pair.e11) )
set nodes = ( $nodes v(xdut.xout_pair.e12) v(xdut.xout_pair.e13) v(xdut.xout_pair.e14) v(xdut.xout_pair.e15) )
set nodes = ( $nodes v(xdut.xdrv.e) v(xdut.xdrv.e2) v(xdut.xdrv.eb) v(xdut.dcol) )
set nodes = ( $nodes v(xdut.xbias_gen.dc) v(xdut.xbias_gen.ed) v(xdut.xbias_gen.eb) v(xdut.xbias_gen.et) )
save $nodes
tran 4p 250n 0 4p
wrdata burst_low.txt $nodes
.endc
.end
