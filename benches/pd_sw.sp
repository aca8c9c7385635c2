pd_sw bench: enable cycle, loads and logic supply loss
.include ../design/pd_sw.spice

* supplies
vvdd vdd 0 {vdd}
vlogic logic 0 pwl(0 {vdd_logic} 1000n {vdd_logic} 1010n 0)

* enable input
* en_ctl is a 0 to 1 control, and ben scales it by the logic supply so that EN never exceeds it.
ven_ctl en_ctl 0 pwl(0 0 100n 0 100.1n 1 400n 1 400.1n 0 700n 0 700.1n 1 1200n 1)
ben en_src 0 v = v(en_ctl)*v(logic)
rin en_src en_pin 1k

xdut en_pin logic vdd 0 vddb pd en_hv nodea ref dete pd_sw

* rail load
rload vddb 0 800
cload vddb 0 20p

* driven nodes
* the bench switches disconnect the drivers of nodea and ref at each power-down, so the
* clamps alone discharge them.
.model drive_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
vdrive_ctl drive_ctl 0 pwl(0 0 100n 0 100.1n 1 400n 1 400.1n 0 700n 0 700.1n 1 1000n 1 1000.1n 0)
vnodea nodea_src 0 1.4
snodea nodea_src nodea drive_ctl 0 drive_switch
cnodea nodea 0 10p
vref ref_src 0 1.0
sref ref_src ref drive_ctl 0 drive_switch
iref_test 0 ref pwl(0 0 500n 0 501n 100u 700n 100u 701n 0)
idete 0 dete pwl(0 0 200n 0 201n 0.2m 390n 0.2m 391n 0)

.control
set num_threads=1
tran 50p 1200n

* thresholds
let en_half = v(logic)[0]/2
let vddb_98 = 0.98*v(vdd)[0]

* enable edge
meas tran t_en_rise when v(en_pin)=$&en_half rise=1
meas tran t_vddb_98 when v(vddb)=$&vddb_98 rise=1
let rail_drop = v(vdd)-v(vddb)
meas tran drop avg rail_drop from=300n to=390n
meas tran v_rail avg v(vddb) from=300n to=390n
let own_current = -i(vvdd)-v(vddb)/800
meas tran i_vdd_on avg own_current from=300n to=390n
meas tran i_logic avg i(vlogic) from=300n to=390n
meas tran v_dete avg v(dete) from=300n to=390n
meas tran i_nodea avg i(vnodea) from=300n to=390n
meas tran i_ref avg i(vref) from=300n to=390n

* power-down with logic supply present
meas tran t_en_fall when v(en_pin)=$&en_half fall=1
meas tran t_nodea_low when v(nodea)=0.05 fall=1 td=400n
meas tran i_vdd_pd avg i(vvdd) from=550n to=700n
meas tran v_ref_test avg v(ref) from=600n to=700n
meas tran v_pd_pd avg v(pd) from=550n to=700n
meas tran v_en_pd avg v(en_hv) from=550n to=700n
meas tran v_vddb_pd avg v(vddb) from=550n to=700n

* power-down without logic supply
meas tran i_vdd_nologic avg i(vvdd) from=1100n to=1200n
meas tran t_nodea_low_nologic when v(nodea)=0.05 fall=1 td=1000n
meas tran v_pd_nologic avg v(pd) from=1100n to=1200n
meas tran v_en_nologic avg v(en_hv) from=1100n to=1200n
meas tran v_vddb_nologic avg v(vddb) from=1100n to=1200n
meas tran v_shift_nologic avg v(xdut.shift) from=1100n to=1200n
meas tran v_en_lv_nologic avg v(xdut.en_lv) from=1100n to=1200n

* largest voltage across the lv devices
* max and min over all lv nets bound every terminal pair of every lv device.
let lv_a = v(en_pin)
let lv_b = v(xdut.enb_lv)
let lv_c = v(xdut.en_lv)
let lv_d = v(logic)
let lv_hi = (lv_a+lv_b+abs(lv_a-lv_b))/2
let lv_hi = (lv_hi+lv_c+abs(lv_hi-lv_c))/2
let lv_hi = (lv_hi+lv_d+abs(lv_hi-lv_d))/2
let lv_hi = (lv_hi+abs(lv_hi))/2
let lv_lo = (lv_a+lv_b-abs(lv_a-lv_b))/2
let lv_lo = (lv_lo+lv_c-abs(lv_lo-lv_c))/2
let lv_lo = (lv_lo+lv_d-abs(lv_lo-lv_d))/2
let lv_lo = (lv_lo-abs(lv_lo))/2

* figures
let vddb_rise_ns = (t_vddb_98-t_en_rise)*1e9
let header_drop_mv = drop*1e3
let header_drop_2m5_mv = drop/(v_rail/800)*2.5m*1e3
let nodea_fall_ns = (t_nodea_low-t_en_fall)*1e9
let nodea_fall_nologic_ns = (t_nodea_low_nologic-1000n)*1e9
let idd_pd_ua = -i_vdd_pd*1e6
let idd_nologic_ua = -i_vdd_nologic*1e6
let ilogic_ua = -i_logic*1e6
let idd_on_ua = i_vdd_on*1e6
let dete_ron_ohm = v_dete/0.2m
let ref_ron_ohm = v_ref_test/100u
let nodea_leak_na = -i_nodea*1e9
let ref_leak_na = -i_ref*1e9
let pd_pd_v = v_pd_pd
let en_pd_mv = v_en_pd*1e3
let vddb_pd_mv = v_vddb_pd*1e3
let pd_nologic_v = v_pd_nologic
let en_nologic_mv = v_en_nologic*1e3
let vddb_nologic_mv = v_vddb_nologic*1e3
let shift_nologic_v = v_shift_nologic
let en_lv_nologic_mv = v_en_lv_nologic*1e3
let lv_vmax_v = vecmax(lv_hi-lv_lo)
print vddb_rise_ns header_drop_mv header_drop_2m5_mv nodea_fall_ns nodea_fall_nologic_ns idd_pd_ua idd_nologic_ua ilogic_ua idd_on_ua dete_ron_ohm ref_ron_ohm nodea_leak_na ref_leak_na lv_vmax_v
print pd_pd_v en_pd_mv vddb_pd_mv pd_nologic_v en_nologic_mv vddb_nologic_mv shift_nologic_v en_lv_nologic_mv

* light rail load
alter rload 4k
tran 50p 500n
let en_half = v(logic)[0]/2
let vddb_98 = 0.98*v(vdd)[0]
meas tran t_en_rise_4k when v(en_pin)=$&en_half rise=1
meas tran t_vddb_98_4k when v(vddb)=$&vddb_98 rise=1
let rail_drop = v(vdd)-v(vddb)
meas tran drop_4k avg rail_drop from=300n to=390n
let vddb_rise_4k_ns = (t_vddb_98_4k-t_en_rise_4k)*1e9
let header_drop_4k_mv = drop_4k*1e3
print vddb_rise_4k_ns header_drop_4k_mv
.endc
.end
