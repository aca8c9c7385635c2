.subckt bias_gen sense nodea ref dete vbadj vddb VSS
* sense coupling from the driver collector
xcs sense db cap_cmim w=10u l=10u ; light load on the driver collector
xrdb vbadj db VSS rppd w=0.5u l=9.458u ; 5 kohm, dc path from vb
* vb reference, 20 ua
xrv vddb vbadj VSS rhigh w=0.5u l=23u ; about 62 kohm, 2 ua an emitter of the vb diode
xqv vbadj vbadj VSS VSS npn13G2 Nx=10 ; low density, so the detector idles near cut-off
xcvb vbadj VSS cap_cmim w=8u l=8u ; small, so vb is up within 30 ns of the wake
* degenerated detector
xqd p db ed VSS npn13G2 Nx=1 ; detector
xre ed dete VSS rppd w=0.5u l=0.8u ; about 540 ohm, sets the slope at full power
* hv pmos mirror 1:4
* the kit computes junction areas and perimeters from w, ng, z1 and z2 where as is not given
xmp0 p p vddb vddb sg13_hv_pmos w=10u l=1u ng=2 ; hv: holds vddb, detector vce near 0.7 v
xmp1 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2 ; one of four copies, m = 4
xmp2 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2 ; as xmp1
xmp3 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2 ; as xmp1
xmp4 nodea p vddb vddb sg13_hv_pmos w=10u l=1u ng=2 ; as xmp1
* averaging node
xcave nodea VSS cap_cmim w=45u l=45u ; 3 pf, with xcpre sets tau near 9 ns
xcpre nodea vddb cap_cmim w=36.6u l=36.6u ; 2 pf, lifts node a near idle as vddb rises
xrave nodea ref VSS rppd w=1u l=2.051u ; 600 ohm, keeps node a 0.3 v under vdd

* idle bias
xridle vddb ref VSS rhigh w=0.5u l=7.5u ; about 20 kohm, 1.9 ma idle in the output pair
.ends bias_gen
