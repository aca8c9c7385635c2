.subckt bias_gen sense nodea ref dete vbadj vddb VSS
* sense coupling from the driver collector
xcs sense db cap_cmim w=10u l=10u ; light load on the driver collector
xrdb vbadj db VSS rppd w=0.5u l=9.458u ; 5 kohm, dc path from vb
* vb reference, 50 ua
xrv vddb vbadj VSS rppd w=0.5u l=52.3u ; 27 kohm, 50 ua into the vb diode
xqv vbadj vbadj ev VSS npn13G2 Nx=3 ; vb diode, matched to the detector
xrx ev VSS VSS rsil w=0.5u l=22.9u ; vb - vbe across the detector degeneration sets idle
xcvb vbadj VSS cap_cmim w=20u l=20u ; holds vb against the rectified current
* degenerated detector
xqd p db ed VSS npn13G2 Nx=1 ; detector
xre ed dete VSS rppd w=0.5u l=1.674u ; 1 kohm, sets the detection law
* hv pmos mirror 1:4
* the kit computes junction areas and perimeters from w, ng, z1 and z2 where as is not given
xmp0 p p vddb vddb sg13_hv_pmos w=10u l=1u ng=2 ; hv: holds vddb, detector vce near 0.7 v
xmp1 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2 ; one of four copies, m = 4
xmp2 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2 ; as xmp1
xmp3 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2 ; as xmp1
xmp4 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2 ; as xmp1
* averaging node
xcave nodea VSS cap_cmim w=82u l=82u ; 10 pf, averages the detected current
xrave nodea ref VSS rppd w=1u l=2.051u ; 600 ohm, keeps node a 0.3 v under vdd
.ends bias_gen
