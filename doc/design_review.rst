Design review
=============

The plan was reviewed before design, and a second reading of the plan added two cases. The
first-cut schematics were then simulated. The table keeps each failing case, how serious it is,
what was done, and the test or run that covers it. Numbers 1 to 10 are the findings of the plan
review, R1 and R2 the cases of the second reading, and S1 onward what the first simulations showed.
A run named as ``sim BENCH`` is ``signoff sim signoff/tahbias.toml BENCH`` and is part of
``signoff run signoff/tahbias.toml`` at every corner.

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
     - Low-Q interstage swamped by about 100 Ω and 8 Ω of emitter degeneration in each output
       device. The first cut still expands by 2.8 dB at typical (S2), so the case is open.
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
     - The PMOS mirror is sg13_hv with its sources on vddb, so the detector Vce stays near
       0.7 V without a cascode. The cascode of the plan is left out because the hv device
       already removes both the overstress and the headroom problem.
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
     - Burst kept near 350 ns of simulated time.
     - CI time recorded in the README
   * - R1
     - Node A cannot be precharged with vddb at VSS, an sg13_lv mirror would hold 2.1 V after
       each wake, and at low input the idle current needs about 90 ns to lift C_ave.
     - high
     - The mirror is sg13_hv (no device holds more than its rating), node A is clamped to VSS
       in power-down, and the burst bench fails when any sg13_lv device sees more than 1.65 V.
       A precharge pulse after EN rises is not built yet, so the slow low-level wake stays
       open.
     - burst prints lv_vmax_v (row burst_lv_vmax); the precharge is listed in signoff/pending
   * - R2
     - A bench parameter of the Vb reference cannot set the Pc bias once bias_gen is extracted,
       so the second stability point would repeat idle.
     - medium
     - bias_gen has a drawn port, VBADJ, on the Vb diode. sparam runs the chain at Pc, then
       pulls VBADJ through 1 kΩ, bisecting the pull voltage until the mean drop across a
       bottom emitter resistor equals that of the Pc transient.
     - sparam prints pc_bias_error_pct (row pc_bias_match, at most 2%) and k_min_pc
   * - S1
     - The second harmonic at RFOUT is only about 7 dB below the carrier at Pc, because the
       collector sees a high impedance at 11.6 GHz and the output pair is driven hard at its
       base.
     - medium
     - None yet. No row of the specification bounds it.
     - compress prints h2_dbc and h3_dbc
   * - S2
     - The adaptive bias raises the output-pair gm faster than the interstage loading lowers
       it, so the gain rises 2.8 dB at typical before it compresses.
     - medium
     - Open, see doc/notes/gain_expansion.md.
     - row gain_flatness (pending)
   * - S3
     - The r3_cmc resistor model warns that the current density of the rsil emitter resistors
       exceeds its jmax default. The kit's model sets no jmax, so the warning comes from the
       model's own default, not from a kit rule.
     - low
     - None. The current density is to be checked against the kit's rules in layout.
     - not covered; listed in signoff/pending
