.subckt match_out col RFOUT VDD VSS
* choke, 6 ohm dc so the collector drop stays near 0.13 v at full power
xlch VDD col ind l=2n ; choke, 6 ohm at dc
* trims the excess choke susceptance over the cascode output capacitance
xc0 col VSS cap_cmim w=14u l=14u ; trims the choke susceptance
* 30 to 39 ohm section
xl1 col n1 ind l=0.48n ; first section, near 30 to 39 ohm
xc1 n1 VSS cap_cmim w=16u l=16u ; first section shunt
* 39 to 50 ohm section
xl2 n1 n2 ind l=0.56n ; second section, 39 to 50 ohm
xc2 n2 VSS cap_cmim w=14.3u l=14.3u ; second section shunt
* dc block, 6 pf so its reactance stays under 5 ohm
xcdc n2 RFOUT cap_cmim w=63u l=63u ; 6 pf, under 5 ohm
.ends match_out
