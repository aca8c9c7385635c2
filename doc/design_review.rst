Design review
=============

The plan was reviewed before design, and a second reading of the plan added two cases. The
first-cut schematics were then simulated. The table keeps each failing case, how serious it is,
what was done, and the test or run that covers it. Numbers 1 to 10 are the findings of the plan
review, R1 and R2 the cases of the second reading, and S1 onward what the first simulations showed.
A bench named in the last column runs in ``signoff run signoff/tahbias.toml`` at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A beta helper lifts the mirror reference to two Vbe and node A above VDD, so the loop
       cannot reach the Pc current.
     - high
     - Plain diode-connected reference (1:32), R_ave of 600 Ω.
     - compress prints node_a_margin_v (row node_a_margin, at least 0.3 V) and vce_max_v
   * - 2
     - A detector on RFIN sees too little swing to raise the output current seven times.
     - high
     - The detector senses the driver collector through 10x10 µm cap_cmim, and the output-pair
       base is fed through a 2 kΩ ballast from the reference.
     - rows backoff_current, compression and their mismatch rows
   * - 3
     - The driver compresses first when it carries the gain.
     - high
     - The gain is in the output pair. The driver runs at 2.2 mA, not the planned 3 mA, because
       its swing at Pc stays near 0.22 V.
     - row compression at every corner
   * - 4
     - Gain expands and phase turns as the output bias rises.
     - medium
     - Low-Q interstage swamped by about 100 Ω, 32 Ω of emitter degeneration in each output
       device, and an idle current that no longer comes from the detector (S2). The gain still
       rises 0.63 dB at tt and 1.37 dB at slow_cold, so the case stays open.
     - compress prints gain_peak_db (row gain_flatness, at most 0.5 dB, pending) and ampm_deg
   * - 5
     - A tuned output-pair input loses 3 to 4 dB at slow_hot.
     - medium
     - Gain budget kept, interstage loaded to a low Q.
     - row gain at slow_hot
   * - 6
     - The cascode mid node is left charged when EN falls, reverse-biasing the top emitter-base
       junction through the sleep.
     - high
     - A 0.5/19 µm rppd bleed from the mid node to VSS, which needs no logic supply.
     - burst prints veb_rev_max_v over the EN fall and gap (row veb_reverse, at most 1.0 V)
   * - 7
     - The detector collector one PMOS Vsg below VDD exceeds BVCEO.
     - medium
     - The PMOS mirror is sg13_hv with its sources on vddb, which removes the overstress, and
       the detector Vce stays between 0.48 and 1.05 V over the corners without a cascode. The
       0.48 V at slow_cold is below the plan's 0.5 V and stays open.
     - compress prints detector_vce_min_v (row detector_vce, at least 0.5 V) and the detector
       Vce within vce_max_v
   * - 8
     - A cross-coupled shifter is undefined with VDD_LOGIC at 0 V and may leave the header on.
     - medium
     - Single-ended sg13_hv shifter with a weak pull-up to VDD, pulled down only while EN is
       high.
     - pdown prints idd_nologic_ua (row pd_nologic)
   * - 9
     - A wide sg13_lv mirror with VDD across it leaks above the 2 µA stretch row at 125 °C.
     - low
     - Mirror on the vddb rail, and sg13_hv devices for every switch that holds VDD.
     - row pd_current at every corner at 125 °C
   * - 10
     - The burst bench needs 150,000 steps of 4 ps.
     - low
     - The burst bench simulates 450 ns, which is needed for the second burst to settle. It
       took 131 s of CPU at tt and 153 s at slow_cold, within the 180 s budget.
     - CI time recorded in the README
   * - R1
     - Node A cannot be precharged with vddb at VSS, an sg13_lv mirror would hold 2.1 V after
       each wake, and at low input the idle current needs about 90 ns to lift C_ave.
     - high
     - The mirror is sg13_hv, node A is clamped to VSS in power-down, and the burst bench fails
       when any sg13_lv device sees more than 1.65 V. In place of a precharge pulse, 2 pF of
       C_ave goes to vddb, which lifts node A by about 0.8 V as vddb rises, with no logic and no
       power-down current. The output-pair idle current now comes from a resistor into the
       reference, not from node A. See doc/notes/wake.md.
     - burst prints lv_vmax_v (row burst_lv_vmax) and settle_ns (row wake); the wake at low
       input was run once by hand, see doc/notes/wake.md
   * - R2
     - A bench parameter of the Vb reference cannot set the Pc bias once bias_gen is extracted,
       so the second stability point would repeat idle.
     - medium
     - bias_gen has a drawn port, VBADJ, on the Vb diode. sparam runs the chain at Pc, then
       pulls VBADJ through 1 kΩ, bisecting the pull voltage until the mean drop across a
       bottom emitter resistor equals that of the Pc transient.
     - sparam prints pc_bias_error_pct (row pc_bias_match, at most 2%) and k_min_pc
   * - S1
     - The second harmonic at RFOUT is only 8 to 14 dB below the carrier at Pc (10.3 dB at
       tt), because the low-pass match passes 11.6 GHz with little loss and the output pair is
       driven hard at its base.
     - medium
     - None yet. No row of the specification bounds it.
     - compress prints h2_dbc and h3_dbc
   * - S2
     - The adaptive bias raises the output-pair gm faster than the interstage loading lowers
       it, so the first cut's gain rose 2.8 dB at typical before it compressed.
     - medium
     - 32 Ω emitters, idle current from a resistor, detector at cut-off: 0.63 dB at tt, still
       1.37 dB at slow_cold. See doc/notes/gain_expansion.md.
     - row gain_flatness (pending)
   * - S3
     - The r3_cmc resistor model warns that the current density of the rsil emitter resistors
       exceeds its jmax default. The kit's model sets no jmax, so the warning comes from the
       model's own default, not from a kit rule.
     - low
     - None. The current density is to be checked against the kit's rules in layout.
     - not covered; listed in signoff/pending
   * - S4
     - The compress transients were read before node A settled: with 10 pF and about 900 Ω in
       the reference emitter the averaging time constant was near 17 ns, a third of the record.
     - medium
     - C_ave cut to 5 pF, time constant near 9 ns, so the 54 ns record holds six.
     - compress at every corner
   * - S5
     - At 125 °C the operating point from zero gives NaN in the self-heating of npn13G2, and
       sparam and burst stopped at fast_hot.
     - low
     - The benches give the awake state (sparam) or the power-down state (burst, pdown) as a
       .nodeset.
     - sparam, burst and pdown at fast_hot
   * - S6
     - The gain spreads from 8.9 dB at slow_hot to 22.2 dB at fast_cold. At slow_hot the chain
       compresses 3.1 dB at Pc and misses the gain row, and at fast_hot and fast_cold the
       back-off share is above 45%.
     - high
     - None yet. Corners are the next step of the design; the rows are listed in
       signoff/pending with their figures. A scratch operating-point and ac run put about half
       of the loss in each stage (RFIN to the driver collector 4.5 dB at tt and 1.6 dB at
       slow_hot, output-pair base to collector 3.0 and −1.2 dB). The output pair idles near
       60 µA an emitter, far below the current of peak fT, which is the likely cause; this is
       not yet confirmed.
     - rows gain, compression and backoff_current at every corner
