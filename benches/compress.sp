compress: small-signal gain, compression point, back-off current and headroom
* The chain is awake (EN at the logic supply) and driven from a 50 ohm source into a 50 ohm load.
* ac at 5.8 GHz gives the small-signal gain of this corner and sample; the compression point Pc
* is 4 dBm less that gain. Transients then run at Pc - 10 dB, Pc and points above Pc, each long
* enough for node A to settle; benches/compress.py reads what they wrote and prints the figures.
.include ../design/tahbias.spice
.param vs=0.001
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd_logic}
ven en 0 {vdd_logic}
vsrc s 0 dc 0 ac 1 sin(0 {vs} 5.8e9)
rsrc s rfin 50
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
rload rfout 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* small-signal gain: available power vs^2/400, load power vout^2/100, so G = |2 vout/vs|^2
ac lin 1 5.8e9 5.8e9
wrdata compress_ac.txt real(v(rfout)) imag(v(rfout))
let pc = 4 - db(2*v(rfout))
print pc
* kept as a variable, since each transient makes a new current plot
set pcval = "$&pc"

* offsets from Pc in dB: back-off, the compression point, then the sweep for the 1 dB point;
* each file is named by its offset, which is all that compress.py takes from the name
foreach offset -10 0 2 4 6 8
  let p = $pcval + ($offset)
  let a = 2*sqrt(2*50*1e-3*10^(p/10))
  alterparam vs = $&a
  reset
  tran 4p 54n 0 4p
  wrdata compress_{$offset}.txt v(s) v(rfout) i(vdd) v(xdut.col) v(xdut.xout_pair.mid) v(xdut.xout_pair.e1) v(xdut.dcol) v(xdut.xdrv.e) v(xdut.xbias_gen.p) v(xdut.xbias_gen.ed) v(xdut.nodea) v(vdd) v(xdut.ref) v(xdut.base) v(xdut.xout_pair.tb) v(vlogic) v(en) v(xdut.xpd_sw.enb_lv) v(xdut.xpd_sw.en_lv)
end
.endc
.end
