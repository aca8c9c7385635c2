.subckt match_int col base VSS
* dc block
xcdc col base cap_cmim w=30u l=30u ; 1.35 pf, under 21 ohm at 5.8 ghz
* shunt inductor resonates the output-pair input capacitance
xlsh base n1 ind l=2.9n ; resonates about 0.26 pf at 5.8 ghz
xcsh n1 VSS cap_cmim w=30u l=30u ; dc block of the shunt inductor
* swamping resistor holds the base-node impedance as the bias moves
xrsh base n2 VSS rppd w=2u l=0.6u ; about 100 ohm, low q so the bias can move
xcsr n2 VSS cap_cmim w=30u l=30u ; keeps the swamping resistor off the base bias
.ends match_int
