pdown: supply current and device stress in power-down, with each supply absent in turn and with EN open
.include ../design/tahbias.spice

* states: 0 both supplies, 1 VDD_LOGIC absent, 2 EN open, 3 VDD absent
.param state=0
.param logic_supply={state == 1 ? 0 : vdd_logic}
.param supply_ohm={state == 3 ? 10k : 1m}
.param supply={state == 3 ? 0 : vdd}
.param en_level={state == 2 ? vdd_logic : 0}
.param en_ohm={state == 2 ? 1e15 : 1k}
* in state 3 the second source takes VDD back to 0 V
vdd vddsrc 0 {vdd}
vcut vddsrc vddcut {state == 3 ? vdd : 0}
rvdd vddcut vdd {supply_ohm}
vlogic vlogic 0 {logic_supply}

* an open EN reaches its source only through 1 Pohm, a leak toward the logic supply that the
* pull-down inside pd_sw must win against
ven ensrc 0 {en_level}
ren ensrc en {en_ohm}
rsrc rfin 0 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50

* power-down state as the starting guess
* without it the operating point fails at tt and 125 C: every HBT idles at zero current, and
* the self-heating of npn13G2 gives NaN, which neither gmin nor source stepping gets past.
.nodeset v(xdut.vddb)=0 v(xdut.pd)={supply} v(xdut.xpd_sw.shift)={supply} v(xdut.dcol)={supply}
+ v(xdut.col)={supply} v(xdut.nodea)=0 v(xdut.ref)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

set nodes = ( i(vdd) i(vlogic) v(vdd) v(en) v(vlogic) v(xdut.vddb) v(xdut.nodea) v(xdut.avep) v(xdut.ref) )
set nodes = ( $nodes v(xdut.dete) v(xdut.xbias_gen.p) v(xdut.xbias_gen.q) v(xdut.dbias) v(xdut.xpd_sw.enb) )
set nodes = ( $nodes v(xdut.xpd_sw.en_lv) v(xdut.xpd_sw.pd_lv) v(xdut.xpd_sw.pdb) v(xdut.xpd_sw.nor1) v(xdut.xpd_sw.dgate) )
set nodes = ( $nodes v(xdut.xpd_sw.cl_lv) v(xdut.xpd_sw.prech) v(xdut.xout_pair.mid) v(xdut.xout_pair.tbb) )
set nodes = ( $nodes v(xdut.xout_pair.e0) v(xdut.base) )
save $nodes

* both supplies, EN low
tran 1n 2u
wrdata pdown_logic.txt $nodes

* a switched-off logic supply is taken as 0 V at the pin. Left floating it ends up there too,
* since with EN low nothing in the VDD domain drives VDD_LOGIC.
alterparam state=1
reset
save $nodes
tran 1n 2u
wrdata pdown_nologic.txt $nodes

alterparam state=2
reset
save $nodes
tran 1n 2u
wrdata pdown_en_open.txt $nodes

* a switched-off VDD is held at 0 V through 10 kohm
alterparam state=3
reset
save $nodes
tran 1n 2u
wrdata pdown_novdd.txt $nodes
.endc
.end
