out_pair: mirror ratio at the idle reference current, loaded by the interstage and output match
* the undrawn neighbours are simulated from their schematics
.include ../design/ind.spice
.include ../design/match_int.spice
.include ../design/match_out.spice
vdd vdd 0 {vdd}

* reference current of about 250 ua, as the detector law sets it at idle
rref vdd ref 4.4k

* interstage on the base side, driven by the 50 ohm that stands for the driver collector
rdrv dcol 0 50
xmatch_int dcol base 0 match_int
xdut base col ref vdd 0 out_pair
vcol vdd vddc 0
xmatch_out col rfout vddc 0 match_out
rload rfout 0 50
.control
set num_threads=1
tran 10p 20n
meas tran i_col avg i(vcol) from=15n to=20n
meas tran v_ref avg v(ref) from=15n to=20n
let i_ref = (v(vdd)[0] - v_ref)/4.4k
let ratio = i_col/i_ref
let idle_ma = i_col*1e3
print ratio idle_ma
.endc
.end
