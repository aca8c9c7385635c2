.subckt bias_gen sense nodea avep ref dete vbadj vddb pd VDD VSS dbias
* vb reference
xrv vddb vb VSS rppd w=0.5u l=18.5u ; about 9.7 kohm, 130 ua into the diodes and the tap divider
xqv0 vb vb VSS VSS npn13G2 Nx=1 ; six emitters against twelve in the law section
xqv1 vb vb VSS VSS npn13G2 Nx=1 ; as xqv0
xqv2 vb vb VSS VSS npn13G2 Nx=1 ; as xqv0
xqv3 vb vb VSS VSS npn13G2 Nx=1 ; as xqv0
xqv4 vb vb VSS VSS npn13G2 Nx=1 ; as xqv0
xqv5 vb vb VSS VSS npn13G2 Nx=1 ; as xqv0
xcvb vb VSS cap_cmim w=10u l=10u ; keeps detector base current pulses off vb

* law section of the detector
xcs sense db cap_cmim w=20u l=20u ; 0.6 pf, about 0.85 of the sense swing reaches the bases
xrdb vb db VSS rppd w=0.5u l=3.6u ; 1.9 kohm, dc path from vb with a short pole
xqd0 dc db ed VSS npn13G2 Nx=1 ; twelve copies average the area mismatch against vb
xqd1 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xqd2 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xqd3 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xqd4 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xqd5 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xqd6 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xqd7 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xqd8 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xqd9 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xqd10 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xqd11 dc db ed VSS npn13G2 Nx=1 ; as xqd0
xreu ed eb VSS rppd w=1u l=1.9u ; unbypassed part of re, keeps the law flat at back-off
xre eb dete VSS rppd w=1u l=0.5u ; bypassed part of re, about 165 ohm
xce eb VSS cap_cmim w=30u l=30u ; 1.4 pf across the bypassed part

* threshold section of the detector
* its bases sit 0.15 v under vb, so it idles at cut-off and adds current only near full power.
* the tap is the test port vbadj, which the stability bench pulls to the bias of full power.
xrta vb vbadj VSS rppd w=0.5u l=7.6u ; 4 kohm upper leg of the threshold tap
xrtb vbadj VSS VSS rppd w=0.5u l=30.6u ; 16 kohm lower leg, the tap near 0.8 vb
xcvb2 vbadj VSS cap_cmim w=15u l=15u ; keeps rf off the tap
xcsb sense dbt cap_cmim w=20u l=20u ; 0.6 pf, as xcs
xrdbt vbadj dbt VSS rppd w=0.5u l=3.6u ; 1.9 kohm, as xrdb
xqt0 dc dbt et VSS npn13G2 Nx=1 ; six copies set the full-power current
xqt1 dc dbt et VSS npn13G2 Nx=1 ; as xqt0
xqt2 dc dbt et VSS npn13G2 Nx=1 ; as xqt0
xqt3 dc dbt et VSS npn13G2 Nx=1 ; as xqt0
xqt4 dc dbt et VSS npn13G2 Nx=1 ; as xqt0
xqt5 dc dbt et VSS npn13G2 Nx=1 ; as xqt0
xret et dete VSS rppd w=2u l=0.5u ; 100 ohm, sets the slope of the full-power current
xcet et VSS cap_cmim w=25u l=25u ; 0.95 pf, lets the threshold junctions rectify

* detector cascode
xmc p vddb dc VSS sg13_hv_nmos w=80u l=0.45u ng=8 ; holds the detector collectors one vgs below vddb
xcdc dc VSS cap_cmim w=15u l=15u ; 0.34 pf, returns the rectified rf pulses locally

* lv pmos mirror 1:4
xm0 p p vddb vddb sg13_lv_pmos w=40u l=0.5u ng=4 ; diode, vsg under 0.8 v at the pc current
xm1 q p vddb vddb sg13_lv_pmos w=40u l=0.5u ng=4 ; one of four copies, m = 4
xm2 q p vddb vddb sg13_lv_pmos w=40u l=0.5u ng=4 ; as xm1
xm3 q p vddb vddb sg13_lv_pmos w=40u l=0.5u ng=4 ; as xm1
xm4 q p vddb vddb sg13_lv_pmos w=40u l=0.5u ng=4 ; as xm1

* branch into the driver bias
xm5 dbias p vddb vddb sg13_lv_pmos w=5u l=0.5u ng=2 ; one eighth of the diode, lifts the driver bias near full power
* no switch is needed in power-down: the driver reference rests at VSS with vddb, and at wake it
* follows the rail through its speed-up capacitor, so this device never holds more than about 1 v.

* series hv pmos, off in power-down
xms nodea pd q VDD sg13_hv_pmos w=160u l=0.45u ng=16 ; takes the voltage while node a starts from 0 v, 0.1 v drop at pc

* averaging node
xcave0 nodea VSS cap_cmim w=40u l=80u ; two halves of 9.6 pf, tau near 3 ns with the reference branch
xcave1 nodea VSS cap_cmim w=40u l=80u ; as xcave0, one mim may not exceed 5625 um2
xrave avep ref VSS rppd w=4u l=0.5u ; 50 ohm, keeps node a under 1.55 v in overdrive

* start-up into node a
xrst vddb st VSS rhigh w=0.5u l=70u ; about 190 kohm, pulls the follower gate up at wake
xmst vddb st nodea VSS sg13_hv_nmos w=10u l=0.45u ng=1 ; charges node a while it is low
xmkill st nodea VSS VSS sg13_hv_nmos w=10u l=1u ng=1 ; stops the follower once node a is up
.ends bias_gen
