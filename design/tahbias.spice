* VBADJ is a test pin on the threshold tap of the detector, left open in use
.subckt tahbias RFIN RFOUT EN VDD VDD_LOGIC VSS VBADJ
xdrv RFIN dcol vddb VDD VSS dbias drv
xmatch_int dcol base VSS match_int
xout_pair base col ref vddb VSS out_pair
xmatch_out col RFOUT VDD VSS match_out
xbias_gen dcol nodea avep ref dete VBADJ vddb pd VDD VSS dbias bias_gen
xpd_sw EN VDD_LOGIC VDD VSS vddb pd nodea avep ref dete pd_sw

* estimated wire loads
xw_dcol dcol VSS cparasitic c=15f
xw_base base VSS cparasitic c=20f
xw_col col VSS cparasitic c=20f
xw_ref ref VSS cparasitic c=10f
xw_nodea nodea VSS cparasitic c=10f
xw_vddb vddb VSS cparasitic c=50f
xw_dbias dbias VSS cparasitic c=10f
.ends tahbias
