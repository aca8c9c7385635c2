sparam: S-parameters at idle and at the bias of the compression point
.include ../design/tahbias.spice
.param vs=0 vpull=0
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd_logic}
ven ensrc 0 {vdd_logic}
ren ensrc en 1k
vp1 rfin 0 dc 0 ac 1 sin(0 {vs} 5.8e9) portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
* the pull is cut off by its switch while the chain runs at idle
vpull pullsrc 0 {vpull}
rpull pullsrc pullr 1k
spull pullr vbadj pullon 0 pullswitch
vpullon pullon 0 0
.model pullswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* awake state as the starting guess
* at 125 C the operating point from zero gives NaN in the self-heating of npn13G2, and the
* ops of the bias search then fail now and then even with gmin and source stepping.
.nodeset v(xdut.vddb)={vdd} v(xdut.pd)=0 v(xdut.dcol)=1.2 v(xdut.col)={vdd}
+ v(xdut.base)=0.8 v(xdut.ref)=0.8 v(xdut.nodea)=0.9 v(vbadj)=0.5 v(xdut.xout_pair.mid)=1.05
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let Rbase=50

* idle
sp lin 391 0.5e9 20e9
wrs2p sparam_idle.s2p
let s21 = db(s_2_1)
meas sp gain_db find s21 at=5.8e9
let s11v = db(s_1_1)
let s22v = db(s_2_2)
meas sp s11_db find s11v at=5.8e9
meas sp s22_db find s22v at=5.8e9

* bias at the compression point
* VBADJ is pulled until the output pair carries at DC the mean current of the Pc transient, read
* across one bottom emitter resistor, because an sp analysis cannot hold the bias that the
* detector sets at full power.
set pcval = "$&gain_db"
let pc = 4 - $pcval
let a = 2*sqrt(2*50*1e-3*10^(pc/10))
alterparam vs = $&a
reset
save v(rfin) v(rfout) i(vdd) v(xdut.xout_pair.e0)
tran 4p 60n 0 4p
wrdata sparam_pc.txt v(rfin) v(rfout) i(vdd) v(xdut.xout_pair.e0)
save all
meas tran ve_pc avg v(xdut.xout_pair.e0) from=55n to=60n
set target = "$&ve_pc"

* bisect the pull voltage to that emitter drop at DC
alterparam vs = 0
reset
alter vpullon dc = 1
* each op makes a new plot, so the search keeps its state in variables
set lowv = 0.5
set highv = 3.5
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let m = ($lowv + $highv)/2
  set midv = "$&m"
  alter vpull dc = $midv
  op
  if v(xdut.xout_pair.e0) > $target
    set highv = $midv
  else
    set lowv = $midv
  end
end
let pull = ($lowv + $highv)/2
set pullv = "$&pull"
alter vpull dc = $pullv
op
let err = 100*abs(v(xdut.xout_pair.e0)/$target - 1)
echo "pc_pull_v = $pullv"
echo "pc_bias_error_pct = $&err"
sp lin 391 0.5e9 20e9
wrs2p sparam_pc.s2p
.endc
.end
