.subckt drv RFIN col vddb VDD VSS
* input dc block
xcin RFIN b cap_cmim w=40u l=40u ; 2.4 pf, -j11 ohm at 5.8 ghz
* gain device
xq1 col b e VSS npn13G2 Nx=10 ; 0.22 ma an emitter keeps ft high and the swing linear
xre e VSS VSS rsil w=4u l=2u ; about 4 ohm, sets the gain spread over corners
* shunt feedback sets the input match and flattens the gain
xrf col f VSS rppd w=1u l=1.5u ; feedback sets a 50 ohm input
xcf f b cap_cmim w=20u l=20u ; dc block of the feedback
* bias mirror 1:10
xrbias vddb bref VSS rppd w=0.5u l=10.2u ; 0.22 ma reference from vddb
xqb bref bref eb VSS npn13G2 Nx=1 ; diode reference, 1:10
xreb eb VSS VSS rsil w=0.5u l=2.3u ; ten times the gain-device degeneration
xcbp bref VSS cap_cmim w=30u l=30u ; keeps rf out of the reference
xrbb bref b VSS rppd w=0.5u l=4u ; isolates the base from the bypass
* collector feed
xrc VDD cf VSS rppd w=2u l=2.64u ; sets the collector near 1.2 v and loads it resistively
xlc cf col ind l=3n ; tunes out the collector and detector capacitance
.ends drv
