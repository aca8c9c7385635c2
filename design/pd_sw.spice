.subckt pd_sw EN VDD_LOGIC VDD VSS vddb pd nodea avep ref dete
* input buffer on vdd_logic
xmp_in enb EN VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=1u l=0.13u ng=1 ; small input load
xmn_in enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small input load
xmp_en en_lv enb VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=4u l=0.13u ng=1 ; drives the shifter and detector switch
xmn_en en_lv enb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmp_en

* pass gate
* the weak pull-up lets node a relax toward its idle level through the reference for a few
* nanoseconds after the detector is cut, before the pass opens.
xmp_pd pd_lv en_lv VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=0.5u l=1u ng=1 ; slow rise, about 5 ns at tt
xmn_pd pd_lv en_lv VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; fast fall, the pass closes at wake

* clamp and precharge gate, high only in power-down once the pass is open
xmp_pdb pdb pd_lv VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=1u l=0.13u ng=1 ; inverts the pass gate
xmn_pdb pdb pd_lv VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmp_pdb
xmp_nor1 nor1 en_lv VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=2u l=0.13u ng=1 ; nor of en_lv and pdb
xmp_nor2 cl_lv pdb nor1 VDD_LOGIC sg13_lv_pmos w=2u l=0.13u ng=1 ; as xmp_nor1
xmn_nor1 cl_lv en_lv VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; releases the clamp first at wake
xmn_nor2 cl_lv pdb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; as xmn_nor1

* single-ended level shifter
* the pull-up rests the shifter at power-down whenever en_lv is missing, and only a
* healthy vdd_logic gives the pull-down enough gate drive to win against it.
xmn_shift shift en_lv VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; wins at 1.08 v gate, ss cold
xmp_weak shift VSS VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 ; a few ua while enabled

* vdd buffer chain
xmp_c1 en1 shift VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ; skewed for the enable edge
xmn_c1 en1 shift VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; light load on the weak node
xmp_c2 pd2 en1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ; power-down edge may be slow
xmn_c2 pd2 en1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; fanout of four
xmp_c3 en3 pd2 VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2 ; fanout of four
xmn_c3 en3 pd2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; power-down edge may be slow
xmp_c4 pd en3 VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2 ; power-down edge may be slow
xmn_c4 pd en3 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 ; pulls the header gate down fast

* switched rail
xmp_head vddb pd VDD VDD sg13_hv_pmos w=1280u l=0.4u ng=128 ; about 20 mv at 2.5 ma, ss hot
xmn_rail vddb pd VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; discharges the rail, small crowbar

* lv switches
xmp_pass avep pd_lv nodea nodea sg13_lv_pmos w=120u l=0.13u ng=24 ; about 25 ohm, cuts node a from the hbt mirror
xmn_ref ref cl_lv VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; holds the reference and output bases off
xmn_pre VDD_LOGIC cl_lv nodea VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; precharges node a one vth below vdd_logic
xmn_dete dete en_lv VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; about 20 ohm under the detector re
.ends pd_sw
