* enable path, level shifter and power-down switches of the driver
.subckt pd_sw EN VDD_LOGIC VDD VSS vddb pd en_hv nodea ref dete
* the enable output is en_hv, not en, because spice folds case and would silently tie it to EN.

* the kit computes junction areas and perimeters from w, ng, z1 and z2 where as is not given

* input buffer on vdd_logic
xmp_in enb_lv EN VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=1u l=0.13u ng=1 ; small input load
xmn_in enb_lv EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small input load
xmp_buf en_lv enb_lv VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the shifter gate
xmn_buf en_lv enb_lv VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the shifter gate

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
xmp_pd pd en3 VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2 ; power-down edge may be slow
xmn_pd pd en3 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 ; pulls the header gate down fast
xmp_en en_hv pd VDD VDD sg13_hv_pmos w=24u l=0.4u ng=4 ; charges the dete switch gate
xmn_en en_hv pd VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 ; turn-off edge may be slow

* switched rail
xmp_head vddb pd VDD VDD sg13_hv_pmos w=1280u l=0.4u ng=128 ; about 20 mv at 2.5 ma, ss hot
xmn_rail vddb pd VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; discharges 20 pf, small crowbar

* clamps and detector switch
xmn_nodea nodea pd VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; 10 pf below 50 mv within 60 ns
xmn_ref ref pd VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4 ; about 140 ohm at ss hot
xmn_dete dete en_hv VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40 ; about 8.4 ohm at ss hot
.ends pd_sw
