compress: small-signal gain, compression point and back-off current
.include ../design/tahbias.spice
.param pin=-40
.param vs={2*sqrt(2*50*1e-3*pow(10,pin/10))}
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd_logic}
ven enin 0 {vdd_logic}
ren enin en 1k
vsrc s 0 sin(0 {vs} 5.8e9)
rsrc s rfin 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(s) v(rfout) i(vdd) v(xdut.col) v(xdut.xout_pair.mid) v(xdut.nodea) v(xdut.ref) v(xdut.dcol) v(xdut.xdrv.e) v(xdut.xbias_gen.p) v(xdut.xbias_gen.ed) v(xdut.vddb) v(vdd)

* small-signal point
tran 4p 60n 0 4p
wrdata compress_ss.txt v(s) v(rfout) i(vdd)
meas tran vopp pp v(rfout) from=55n to=60n
let gain = 20*log10(vopp/2/(2*sqrt(2*50*1e-3*1e-4)/2))
let pc = 4 - gain

* back-off, compression point and the sweep above it
foreach offset 10 0 -2 -4 -6 -8
  let p = pc - $offset
  alterparam pin = $&p
  reset
  tran 4p 80n 0 4p
  wrdata compress_{$offset}.txt v(s) v(rfout) i(vdd) v(xdut.col) v(xdut.xout_pair.mid) v(xdut.nodea) v(xdut.ref) v(xdut.dcol) v(xdut.xdrv.e) v(xdut.xbias_gen.p) v(xdut.xbias_gen.ed) v(vdd)
end
.endc
.end
