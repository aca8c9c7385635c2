pd_sw: switched rail and bias nodes at the enable edge, with the whole chain as the load
.include ../design/tahbias.spice
* the undrawn blocks are simulated from their schematics
.include ../design/ind.spice
.include ../design/drv.spice
.include ../design/match_int.spice
.include ../design/match_out.spice
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd_logic}
ven ensrc 0 pwl(0 0 10n 0 10.1n {vdd_logic})
ren ensrc en 1k
rsrc rfin 0 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50
.nodeset v(xdut.vddb)=0 v(xdut.pd)={vdd} v(xdut.xpd_sw.shift)={vdd} v(xdut.dcol)={vdd} v(xdut.col)={vdd}
+ v(xdut.nodea)=0 v(xdut.ref)=0
.control
set num_threads=1
save v(en) v(xdut.vddb) v(xdut.nodea) v(vlogic) v(vdd)
tran 10p 40n
let half = v(vlogic)[0]/2
let rail = 0.98*v(vdd)[0]
meas tran t_en when v(en)=$&half rise=1
meas tran t_rail when v(xdut.vddb)=$&rail rise=1
let vddb_rise_ns = (t_rail - t_en)*1e9
print vddb_rise_ns
.endc
.end
