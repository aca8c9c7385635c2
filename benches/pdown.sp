pdown: supply current and device stress in power-down, with and without the logic supply
.include ../design/tahbias.spice
.param logic_supply={vdd_logic}
vdd vdd 0 {vdd}
vlogic vlogic 0 {logic_supply}
ven ensrc 0 0
ren ensrc en 1k
rsrc rfin 0 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50

* power-down state as the starting guess
* without it the operating point fails at tt and 125 C: every HBT idles at zero current, and
* the self-heating of npn13G2 gives NaN, which neither gmin nor source stepping gets past.
.nodeset v(xdut.vddb)=0 v(xdut.pd)={vdd} v(xdut.xpd_sw.shift)={vdd} v(xdut.dcol)={vdd} v(xdut.col)={vdd}
+ v(xdut.nodea)=0 v(xdut.ref)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

set nodes = ( i(vdd) i(vlogic) v(en) v(vlogic) v(xdut.vddb) v(xdut.nodea) v(xdut.avep) v(xdut.ref) )
set nodes = ( $nodes v(xdut.dete) v(xdut.xbias_gen.p) v(xdut.xbias_gen.q) v(xdut.xpd_sw.enb) )
set nodes = ( $nodes v(xdut.xpd_sw.en_lv) v(xdut.xpd_sw.pd_lv) v(xdut.xpd_sw.pdb) v(xdut.xpd_sw.nor1) )
set nodes = ( $nodes v(xdut.xpd_sw.cl_lv) v(xdut.xout_pair.mid) v(xdut.xout_pair.tb) v(xdut.xout_pair.e0) )
set nodes = ( $nodes v(xdut.base) )
save $nodes

* logic supply present
tran 1n 2u
wrdata pdown_logic.txt $nodes

* logic supply absent
* a switched-off logic supply is taken as 0 V at the pin. Left floating it ends up there too:
* with EN low nothing drives VDD_LOGIC, since EN reaches gates only and no lv device meets VDD.
alterparam logic_supply=0
reset
save $nodes
tran 1n 2u
wrdata pdown_nologic.txt $nodes
.endc
.end
