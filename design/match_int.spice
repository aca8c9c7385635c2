.subckt match_int col base VSS
* dc block into the output-pair base
xcdc col base cap_cmim w=33.7u l=33.7u ; about 1.7 pf, the only dc capacitor on the base

* shunt elements sit on the driver side, so the base bias charges no tank capacitors
xlsh col n1 ind l=3.5n ; resonates the output-pair and detector input capacitance
xcsh n1 VSS cap_cmim w=30u l=30u ; dc block of the shunt inductor
xrsh col n2 VSS rppd w=2u l=4.9u ; about 670 ohm, sets the q of the interstage
xcsr n2 VSS cap_cmim w=30u l=30u ; dc block of the swamping resistor
.ends match_int
