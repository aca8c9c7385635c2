.subckt drv RFIN col vddb VDD VSS
* input dc block
xcin RFIN b cap_cmim w=40u l=40u
* gain device, 300 ua an emitter
xq1 col b e VSS npn13G2 Nx=10
xre e VSS VSS rsil w=4u l=2u
* shunt feedback sets the input match and flattens the gain
xrf col f VSS rppd w=1u l=1.5u
xcf f b cap_cmim w=20u l=20u
* bias mirror 1:10
xrbias vddb bref VSS rppd w=0.5u l=10.2u
xqb bref bref eb VSS npn13G2 Nx=1
xreb eb VSS VSS rsil w=0.5u l=2.3u
xcbp bref VSS cap_cmim w=30u l=30u
xrbb bref b VSS rppd w=0.5u l=4u
* collector feed drops 0.85 v at 3 ma
xrc VDD cf VSS rppd w=2u l=2.64u
xlc cf col ind l=3n
.ends drv
