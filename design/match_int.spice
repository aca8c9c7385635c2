.subckt match_int col base VSS
* dc block
xcdc col base cap_cmim w=30u l=30u
* shunt inductor resonates the output-pair input capacitance
xlsh base n1 ind l=2.9n
xcsh n1 VSS cap_cmim w=30u l=30u
* swamping resistor holds the base-node impedance as the bias moves
xrsh base n2 VSS rppd w=2u l=0.6u
xcsr n2 VSS cap_cmim w=30u l=30u
.ends match_int
