.subckt drv RFIN col vddb VDD VSS
* input match and dc block
xlin RFIN rin ind l=1.45n ; tunes out the capacitive input of the feedback stage
xcin rin b cap_cmim w=40u l=40u ; 2.4 pf, -j11 ohm at 5.8 ghz

* gain device
xq1 col b e VSS npn13G2 Nx=10 ; 0.3 ma an emitter keeps ft high and the swing linear
xre e VSS VSS rppd w=20u l=0.5u ; about 10 ohm, sets the gain spread over corners

* shunt feedback sets the input match and flattens the gain
xrf col f VSS rppd w=1u l=1.9u ; about 530 ohm, sets a 50 ohm input and the driver gain
xcf f b cap_cmim w=19.8u l=19.8u ; dc block of the feedback, 0.6 pf

* bias mirror 1:10
xrbias vddb bref VSS rppd w=0.5u l=7.2u ; 0.3 ma reference from vddb
xqb bref bref eb VSS npn13G2 Nx=1 ; diode reference, 1:10
xreb eb VSS VSS rppd w=2u l=0.5u ; ten times the gain-device degeneration
xcbp bref VSS cap_cmim w=30u l=30u ; keeps rf out of the reference
xrbb bref b VSS rppd w=0.5u l=0.5u ; 400 ohm, isolates the base and keeps its pole near 4 ns

* collector feed
xrc VDD cf VSS rppd w=2u l=1.8u ; about 260 ohm, centres the collector swing between saturation and 1.5 v
xlc cf col ind l=2.2n ; raises the feed impedance at 5.8 ghz
.ends drv
