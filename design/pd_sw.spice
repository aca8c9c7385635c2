.subckt pd_sw EN VDD_LOGIC VDD VSS vddb pd nodea avep ref dete
* input buffer on vdd_logic
xmp_in enb EN VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=4u l=0.13u ng=1 ; also drives the reference clamp
xmn_in enb EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmp_in
xmp_en en_lv enb VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=4u l=0.13u ng=1 ; drives the shifter and detector switch
xmn_en en_lv enb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; as xmp_en
xmn_pull EN VDD_LOGIC VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; holds an open EN low

* pass gate
* pdb falls slowly, so the pass opens a few ns after the clamp and node a drains into the clamp
* first. The pass gate itself is driven hard, since the falling channel couples into it.
xmp_pdb pdb enb VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=1u l=0.13u ng=1 ; fast rise at wake
xmn_pdb pdb enb VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 ; slow fall
xmp_gate pd_lv pdb VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=4u l=0.13u ng=1 ; opens the pass
xmn_gate pd_lv vddb hold VSS sg13_hv_nmos w=8u l=0.45u ng=1 ; closes the pass at wake only once vddb is up
xmn_hold hold pdb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 ; as xmn_gate

* precharge gate, high only in power-down once the pass is open
xmp_nor1 nor1 en_lv VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=2u l=0.13u ng=1 ; nor of en_lv and pdb
xmp_nor2 cl_lv pdb nor1 VDD_LOGIC sg13_lv_pmos w=2u l=0.13u ng=1 ; as xmp_nor1
xmn_nor1 cl_lv en_lv VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; releases the precharge first at wake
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

* reference clamp driver, in step with pd2
xmp_cd pd_clamp en1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; clamp on within a few ns, well before the header opens
xmn_cd pd_clamp en1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; clamp off before pd falls at wake
xmp_c3 en3 pd2 VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2 ; fanout of four
xmn_c3 en3 pd2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; power-down edge may be slow
xmp_c4 pd en3 VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2 ; power-down edge may be slow
xmn_c4 pd en3 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 ; pulls the header gate down fast

* switched rail
xmp_head vddb pd VDD VDD sg13_hv_pmos w=3072u l=0.4u ng=256 ; 34 mv at 10 ma, ss hot
xmn_rail vddb pd VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; discharges the rail, small crowbar

* lv switches
xmp_pass avep pd_lv nodea nodea sg13_lv_pmos w=120u l=0.13u ng=24 ; about 25 ohm, cuts node a from the hbt mirror
xmn_ref ref enb VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; drains node a and holds the reference off
xmn_clamp ref pd_clamp VSS VSS sg13_hv_nmos w=64u l=0.45u ng=16 ; about 34 ohm at tt, as xmn_ref, and gated from the vdd domain
xmn_keep ref pd VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; keeps the reference off at wake until the header is on
xmn_pre VDD_LOGIC cl_lv prech VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; precharges node a one hv threshold below vdd_logic
xmn_feed prech VDD nodea VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; no precharge without vdd
* ties of floating lv gates to VDD_LOGIC in power-down
* When VDD_LOGIC collapses together with EN, enb and pd_lv are left floating, and node A falling
* through the pass into the clamps would couple them below VSS. pd2 holds them at VDD_LOGIC,
* where they rest in every other power-down state anyway.
xmn_tie_enb enb pd2 VDD_LOGIC VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; weak, so that xmn_in wins at wake
xmn_tie_gate pd_lv pd2 VDD_LOGIC VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; holds the pass gate while node a drains
* the detector switch closes slowly at wake, so that the detector starts only once the step that
* the rising driver collector couples into its bases has decayed
xmp_dg dgate enb VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=0.15u l=4u ng=1 ; slow rise at wake
xmn_dg dgate enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; fast fall at power-down
xmn_dete dete dgate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; about 20 ohm under the detector re
.ends pd_sw
