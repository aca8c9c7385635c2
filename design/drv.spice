.subckt drv RFIN col vddb VDD VSS bref
* input match and dc block
xlin RFIN rin ind l=1.45n ; tunes out the capacitive input of the feedback stage
xcin rin b cap_cmim w=40u l=40u ; 2.4 pf, -j11 ohm at 5.8 ghz

* gain device, current-fed
* the emitter resistor is split: 5 ohm sets the rf degeneration, and 100 ohm bypassed by 5 pf
* holds the mean current while the device rectifies, so the stage compresses gently and its
* collector does not collapse in overdrive.
xq1 col b e VSS npn13G2 Nx=10 ; 0.23 ma an emitter at idle
xre e e2 VSS rppd w=40u l=0.5u ; 5 ohm, rf degeneration
xredc e2 VSS VSS rppd w=2u l=0.5u ; 100 ohm, sets the mean current
xcbe e2 VSS cap_cmim w=60u l=60u ; 5.4 pf, -j5 ohm at 5.8 ghz across the 100 ohm

* shunt feedback sets the input match and flattens the gain
xrf col f VSS rppd w=1u l=1.9u ; about 530 ohm, sets a 50 ohm input and the driver gain
xcf f b cap_cmim w=19.8u l=19.8u ; dc block of the feedback, 0.6 pf

* bias mirror 1:10, resistor-set idle
xrbias vddb bref VSS rppd w=0.5u l=7.2u ; 0.23 ma reference from vddb
xqb bref bref eb VSS npn13G2 Nx=1 ; diode reference, 1:10
xreb eb VSS VSS rppd w=1u l=3.8u ; 1.06 kohm, ten times the gain-device emitter resistance
xcbp bref VSS cap_cmim w=30u l=30u ; keeps rf out of the reference
xrbb bref b VSS rppd w=0.5u l=0.5u ; 400 ohm, isolates the base and keeps its pole near 4 ns

* the reference follows the rail edge
* at wake the base and its input dc block need about 4 pc. This capacitor delivers it as vddb
* rises, so the bias is up before the collector is, and the driver never conducts at a high vce.
xcsu vddb bref cap_cmim w=56u l=56u ; 4.7 pf

* bref is also the port of the adaptive branch from the bias generator's pmos mirror, which adds
* 6 ua at idle and 40 ua near full power, ten times that in the driver.

* collector feed from the switched rail
xrc vddb cf VSS rppd w=2u l=1.8u ; about 270 ohm, centres the collector swing between saturation and 1.5 v
xlc cf col ind l=2.2n ; raises the feed impedance at 5.8 ghz
.ends drv
