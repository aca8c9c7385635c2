pdown: supply current and device stress in power-down, with and without the logic supply
.include ../design/tahbias.spice
.param logic_supply={vdd_logic}
vdd vdd 0 {vdd}
vlogic vlogic 0 {logic_supply}
ven en 0 0
rsrc rfin 0 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50

* power-down state as the starting guess
* without it the operating point fails at tt and 125 C: every HBT idles at zero current, and
* the self-heating of npn13G2 gives NaN, which neither gmin nor source stepping gets past.
.nodeset v(xdut.vddb)=0 v(xdut.pd)={vdd} v(xdut.xpd_sw.shift)={vdd} v(xdut.en_hv)=0
+ v(xdut.dcol)={vdd} v(xdut.col)={vdd}
.save i(vdd) i(vlogic) v(en) v(vlogic) v(xdut.xpd_sw.enb_lv) v(xdut.xpd_sw.en_lv) v(xdut.vddb)
+ v(xdut.xout_pair.mid) v(xdut.xout_pair.tb) v(xdut.xout_pair.e1) v(xdut.base)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* logic supply present
tran 1n 2u
wrdata pdown_logic.txt i(vdd) i(vlogic) v(en) v(vlogic) v(xdut.xpd_sw.enb_lv) v(xdut.xpd_sw.en_lv) v(xdut.vddb) v(xdut.xout_pair.mid) v(xdut.xout_pair.tb) v(xdut.xout_pair.e1) v(xdut.base)

* logic supply absent
* a switched-off logic supply is taken as 0 V at the pin. Left floating it ends up there too:
* with EN low nothing drives VDD_LOGIC, since EN reaches gates only and no lv device meets VDD.
alterparam logic_supply=0
reset
tran 1n 2u
wrdata pdown_nologic.txt i(vdd) i(vlogic) v(en) v(vlogic) v(xdut.xpd_sw.enb_lv) v(xdut.xpd_sw.en_lv) v(xdut.vddb) v(xdut.xout_pair.mid) v(xdut.xout_pair.tb) v(xdut.xout_pair.e1) v(xdut.base)
.endc
.end
