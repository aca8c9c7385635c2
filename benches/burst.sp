burst: wake-up at -10 dBm, power-down gap and a second burst at the compression point
.include ../design/tahbias.spice
.param vs1=0.001 vs2=0.001
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd_logic}

* enable through 1 kohm with 100 ps edges
* the dc value holds EN high for the ac operating point only; tran starts from the pwl
ven ensrc 0 dc {vdd_logic}
+ pwl(0 0 10n 0 10.1n {vdd_logic} 90n {vdd_logic} 90.1n 0 120n 0 120.1n {vdd_logic})
ren ensrc en 1k

* rf source
* the second tone starts after 580 whole periods, so the sum steps from vs1 to vs2 in phase
vsrc1 s1 0 dc 0 ac 1 sin(0 {vs1} 5.8e9)
vsrc2 s s1 dc 0 sin(0 {vs2-vs1} 5.8e9 100n)
rsrc s rfin 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50

* power-down state as the starting guess of the transient
* at 125 C the operating point from zero gives NaN in the self-heating of npn13G2; the
* awake ac operating point still converges from here.
.nodeset v(xdut.vddb)=0 v(xdut.pd)={vdd} v(xdut.xpd_sw.shift)={vdd} v(xdut.dcol)={vdd} v(xdut.col)={vdd}
+ v(xdut.nodea)=0 v(xdut.ref)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* small-signal gain and pc, awake
ac lin 1 5.8e9 5.8e9
let pc = 4 - db(2*v(rfout))
let a1 = 2*sqrt(2*50*1e-3*10^(-10/10))
let a2 = 2*sqrt(2*50*1e-3*10^(pc/10))
alterparam vs1 = $&a1
alterparam vs2 = $&a2
reset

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
save $nodes
tran 4p 200n 0 4p
wrdata burst.txt $nodes
.endc
.end
