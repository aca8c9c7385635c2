.subckt bias_gen sense nodea ref dete vbadj vddb VSS
* sense coupling from the driver collector
xcs sense db cap_cmim w=10u l=10u
xrdb vbadj db VSS rppd w=0.5u l=9.458u
* vb reference, 50 ua
xrv vddb vbadj VSS rppd w=0.5u l=52.3u
xqv vbadj vbadj ev VSS npn13G2 Nx=3
xrx ev VSS VSS rsil w=0.5u l=22.9u
xcvb vbadj VSS cap_cmim w=20u l=20u
* degenerated detector
xqd p db ed VSS npn13G2 Nx=1
xre ed dete VSS rppd w=0.5u l=1.674u
* hv pmos mirror 1:4
xmp0 p p vddb vddb sg13_hv_pmos w=10u l=1u ng=2
xmp1 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2
xmp2 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2
xmp3 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2
xmp4 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2
* averaging node
xcave nodea VSS cap_cmim w=82u l=82u
xrave nodea ref VSS rppd w=1u l=2.051u
.ends bias_gen
