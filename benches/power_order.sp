power_order: VDD rising last with VDD_LOGIC and EN high, then VDD_LOGIC and EN falling together
.include ../design/tahbias.spice

* one record a level: VDD rises from 0 V, the chain settles, then the logic supply and EN collapse
.param vs=0.001
.param vdd_rise=10n
.param vdd_start=1n
.param hold=56n
.param logic_fall=10n
.param tail=58n
.param cut={hold + vdd_start + vdd_rise}
* the record length reaches .control as const.record_stop, so that a row can set vdd_rise (the
* 1 us ramp of benches/power_order.toml) and the record follows
.csparam record_stop={tail + cut + logic_fall}

* the dc values hold the chain awake for the ac operating point; tran starts from the pwl
vdd vdd 0 dc {vdd} pwl(0 0 {vdd_start} 0 {vdd_start + vdd_rise} {vdd})
vlogic vlogic 0 dc {vdd_logic} pwl(0 {vdd_logic} {cut} {vdd_logic} {cut + logic_fall} 0)

* EN follows the logic supply that drives it, through 1 kohm
ven ensrc 0 dc {vdd_logic} pwl(0 {vdd_logic} {cut} {vdd_logic} {cut + logic_fall} 0)
ren ensrc en 1k

vsrc s 0 dc 0 ac 1 sin(0 {vs} 5.8e9)
rsrc s rfin 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50

* VDD absent as the starting guess of the transient
.nodeset v(xdut.vddb)=0 v(xdut.pd)=0 v(xdut.xpd_sw.shift)=0 v(xdut.dcol)=0 v(xdut.col)=0
+ v(xdut.nodea)=0 v(xdut.ref)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* small-signal gain and pc, awake
ac lin 1 5.8e9 5.8e9
let pc = 4 - db(2*v(rfout))
set pcval = "$&pc"
set stop = "$&const.record_stop"

* written nodes: rf, supplies, enable, the pd_sw chain, every hbt terminal, every sg13_lv terminal
set nodes = ( v(s) v(rfout) i(vdd) i(vlogic) v(vdd) v(en) v(vlogic) v(xdut.nodea) v(xdut.avep) v(xdut.vddb) )
set nodes = ( $nodes v(xdut.ref) v(xdut.dete) v(xdut.xbias_gen.p) v(xdut.xbias_gen.q) v(xdut.pd) v(xdut.col) )
set nodes = ( $nodes v(xdut.dbias) v(xdut.xpd_sw.enb) v(xdut.xpd_sw.en_lv) v(xdut.xpd_sw.pd_lv) v(xdut.xpd_sw.dgate) )
set nodes = ( $nodes v(xdut.xpd_sw.pdb) v(xdut.xpd_sw.nor1) v(xdut.xpd_sw.cl_lv) v(xdut.xpd_sw.shift) )
set nodes = ( $nodes v(xdut.base) v(xdut.xout_pair.mid) v(xdut.xout_pair.tbb) v(xdut.xout_pair.eref) )
set nodes = ( $nodes v(xdut.xout_pair.e0) v(xdut.xout_pair.e1) v(xdut.xout_pair.e2) v(xdut.xout_pair.e3) )
set nodes = ( $nodes v(xdut.xout_pair.e4) v(xdut.xout_pair.e5) v(xdut.xout_pair.e6) v(xdut.xout_pair.e7) )
set nodes = ( $nodes v(xdut.xout_pair.e8) v(xdut.xout_pair.e9) v(xdut.xout_pair.e10) v(xdut.xout_pair.e11) )
set nodes = ( $nodes v(xdut.xout_pair.e12) v(xdut.xout_pair.e13) v(xdut.xout_pair.e14) v(xdut.xout_pair.e15) )
set nodes = ( $nodes v(xdut.xout_pair.cb) v(xdut.xdrv.e) v(xdut.xdrv.e2) v(xdut.xdrv.b) v(xdut.xdrv.eb) )
set nodes = ( $nodes v(xdut.dcol) v(xdut.xbias_gen.dc) v(xdut.xbias_gen.ed) v(xdut.xbias_gen.eb) )
set nodes = ( $nodes v(xdut.xbias_gen.db) v(xdut.xbias_gen.et) v(xdut.xbias_gen.dbt) )

* -10 dbm available, then pc
let a = 2*sqrt(2*50*1e-3*10^(-10/10))
alterparam vs = $&a
reset
save $nodes
tran 4p $stop 0 4p
wrdata power_order_low.txt $nodes

let a = 2*sqrt(2*50*1e-3*10^($pcval/10))
alterparam vs = $&a
reset
save $nodes
tran 4p $stop 0 4p
wrdata power_order_pc.txt $nodes
.endc
.end
