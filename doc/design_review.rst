Design review
=============

The plan was reviewed twice before design work: the first round on the first plan, the second
on the first cut of the whole chain and the second plan. The schematics and layouts were then
simulated at five corners and in ten mismatch samples. A third round read the drawn and modelled
design and its third plan. The tables keep each failing case, how serious it is, what was done,
and the test or run that covers it. Numbers 1 to 10 are the first round, B1 to B13 the second,
S1 onward what the simulations of the design showed, M1 onward what the fit of the behavioural
model showed, C1 to C11 and D1 to D5 the third round, L1 onward its lesser remarks, and E1 to E11
the fourth round. A bench
named in the last column runs in ``signoff run signoff/tahbias.toml`` at every corner, on the
extracted netlists of out_pair, bias_gen and pd_sw, unless the column says otherwise.

First round
-----------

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
     - Plain diode-connected reference (1:16 with the output devices), 50 Ω of R_ave and a
       25 Ω pass device.
     - compress prints node_a_margin_v (row node_a_margin) and vce_max_v, which holds the
       reference
   * - 2
     - A detector on RFIN sees too little swing to raise the output current seven times.
     - high
     - The detector senses the driver collector through 0.6 pF, and its threshold section adds
       current near full power (S5).
     - rows backoff_current, compression and their mismatch rows; bias_gen row current_rise
   * - 3
     - The driver compresses first when it carries the gain.
     - high
     - The gain sits in the output pair and in a high-impedance interstage. The driver runs at
       2.8 mA with its collector centred between saturation and 1.5 V (S8).
     - row compression at every corner
   * - 4
     - Gain expands and phase turns as the output bias rises.
     - medium
     - 200 Ω in each output emitter and an unbypassed part of the law resistor. The gain still
       rises up to 2 dB before it compresses, which the specification allows but the row
       gain_flatness does not (S2).
     - curve prints gain_peak_db (row gain_flatness, pending) and ampm_pc_deg (row
       ampm_transistors) from 2 dB steps; the model bench prints the model's AM-PM (row
       model_ampm, stretch), and doc/records/compression.md holds the model's AM-PM at every
       corner against the transistors at tt
   * - 5
     - A tuned output-pair input loses 3 to 4 dB at slow_hot.
     - medium
     - The tank sits on the driver side and is swamped by 670 Ω.
     - row gain at slow_hot
   * - 6
     - The cascode mid node is left charged when EN falls, reverse-biasing the top
       emitter-base junction through the sleep.
     - high
     - A 10 kΩ rppd bleed from the mid node to VSS, which needs no logic supply.
     - burst prints veb_rev_max_v over the EN fall and gap (row veb_reverse)
   * - 7
     - The detector collector one PMOS Vsg below VDD exceeds BVCEO.
     - medium
     - An sg13_hv NMOS cascode with its gate on vddb (B11).
     - compress prints detector_vce_min_v (row detector_vce) and the detector Vce within
       vce_max_v
   * - 8
     - A cross-coupled shifter is undefined with VDD_LOGIC at 0 V and may leave the header on.
     - medium
     - Single-ended sg13_hv shifter with a weak pull-up to VDD, pulled down only while EN is
       high.
     - pdown prints idd_nologic_ua (row pd_nologic); fault drv_bias_from_vdd, which leaves the
       driver bias on VDD, fails that row
   * - 9
     - A wide sg13_lv PMOS mirror with VDD across it leaks above the 2 µA stretch row at 125 °C.
     - low
     - The mirror's sources and wells hang from vddb, which is at VSS in power-down.
     - row pd_current at every corner at 125 °C
   * - 10
     - The burst bench needs 150,000 steps of 4 ps.
     - low
     - The benches are sized against the CI time (S10). burst takes about 3 minutes of CPU a
       corner on the schematic.
     - CI time recorded in the README

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The idle came from a resistor into the mirror reference, not from the detector law, and
       rose 1.5 times from 27 to 125 °C.
     - high
     - The idle is n·m·(Vb − Vbe)/Re with n = 16 and m = 4. Vb comes from six diodes at about
       three times the current density of the twelve law devices, so Vb − Vbe is about
       Vt·ln 3 and the idle rises with absolute temperature and holds gm. Re is rppd. The
       threshold section idles at cut-off and adds no idle (S5).
     - backoff_current at every corner; bias_gen row current_rise
   * - B2
     - The gain was gm-limited in both stages, 8.9 dB at slow_hot, with 4.8 dB of input return
       loss.
     - high
     - A series input inductor (S9 below −11 dB at every corner), sixteen output devices at
       about 0.2 mA each at idle instead of 32 at 60 µA, a PTAT idle and a swamped interstage
       of about 670 Ω. 14.3 dB at slow_hot.
     - rows gain and gain_mismatch; the model's gain (row model_gain), which fault
       drv_input_inductor fails
   * - B3
     - Too little current at Pc for the back-off share, 42% at tt with 16.8 mA.
     - high
     - The threshold section raises the current at Pc to about 25 mA at tt (S5).
     - rows backoff_current and backoff_mismatch
   * - B4
     - sg13_hv mirror and switches, and node A lifted by a capacitor instead of a precharge.
     - high
     - sg13_lv mirror and switches. Node A is precharged from VDD_LOGIC through an sg13_lv
       NMOS, and after a burst it relaxes toward its idle level before it is cut off (S7).
     - burst_low and row wake_low_level; rows burst_lv_vmax, burst_low_lv_vmax and
       compress_lv_vmax
   * - B5
     - The burst bench drove EN from an ideal source.
     - low
     - Every bench drives EN through 1 kΩ with 100 ps edges.
     - burst, burst_low, pdown, compress, sparam, pd_sw
   * - B6
     - The second harmonic at RFOUT was only 8 to 14 dB below the carrier at Pc.
     - medium
     - More current at Pc and a 200 Ω emitter in each output device: 20.0 to 27.7 dB below the
       carrier now. No row bounds it.
     - compress prints h2_dbc and h3_dbc
   * - B7
     - Ten mismatch samples spread the gain over 1.9 dB, and the detector law adds the Vbe
       mismatch of detector and Vb diode.
     - medium
     - Six Vb diodes and twelve law devices interleaved in one row. With the kit's 10% area
       sigma a device, the two groups differ by 1.3 mV at one sigma, 4% of the 34 mV of
       Vb − Vbe at tt. The samples spread the gain over 1.2 dB.
     - gain_mismatch, backoff_mismatch
   * - B8
     - The core blocks were not drawn.
     - high
     - out_pair, bias_gen and pd_sw are drawn by Magic scripts and extracted, and every
       whole-chain row runs on the extracted netlists.
     - configurations signoff/out_pair.toml, signoff/bias_gen.toml and signoff/pd_sw.toml (DRC,
       LVS and one row each); layout keys in signoff/tahbias.toml
   * - B9
     - In power-down the precharged node A would drain back through the sg13_lv mirror output.
     - high
     - xms, an sg13_hv PMOS in series between the mirror output and node A, well on VDD, gate on
       pd, is off in power-down.
     - pdown idd_ua and idd_nologic_ua; lv_vmax_v in pdown and burst
   * - B10
     - At the first enable node A starts from 0 V, the mirror output would hold VDD, and at
       −30 dBm the idle current alone charges node A slowly.
     - medium
     - xms takes the voltage. A start-up follower (xmst) from vddb charges node A until node A
       itself turns on xmkill, which pulls the follower gate down.
     - burst_low wakes once from node A at 0 V (row wake_low_level, worst 64 ns); burst_low
       lv_vmax_v
   * - B11
     - Without a cascode the detector Vce is about 1.5 V at fast_hot.
     - medium
     - sg13_hv NMOS cascode with its gate on vddb: the detector Vce stays between 0.6 and
       1.3 V.
     - compress detector_vce_min_v (row detector_vce) and vce_detector_max_v
   * - B12
     - The compress records ended before the bias settled, and the slow pole was not found.
     - high
     - The slow pole was the driver base: its 2 kΩ bias resistor drove the feedback DC block,
       whose capacitance the driver's DC gain multiplied about 15 times (12 ns). The output-pair
       base held the interstage tank capacitors behind a 2 kΩ ballast. Now 400 Ω feed the driver
       base, the tank capacitors sit on the driver side and a 500 Ω ballast feeds the base
       (doc/notes/slow_pole.md).
     - rows compress_settled_current and compress_settled_output (and those of burst, burst_low
       and sparam): at most 1% and 0.05 dB between the last two 5 ns windows
   * - B13
     - The top base was AC-grounded, so the top device took the whole collector swing.
     - medium
     - The top-base capacitor is cut to 0.1 pF, so the top base follows part of the swing. Up
       to Pc + 6 dB the largest Vce is 1.58 V at fast_cold, because the mid node moves with Vbe
       while the swing is largest at the fast corners (doc/notes/top_base.md).
     - compress prints the Vce of each sweep point; row vce_sweep (pending)

Simulation of the design
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The second harmonic at RFOUT is 20.0 dB below the carrier at Pc at slow_cold, the least
       of the corners.
     - low
     - None. No row bounds it (B6).
     - compress prints h2_dbc and h3_dbc
   * - S2
     - The output-pair transconductance follows its bias, which rises four to five times from
       idle to Pc, so the gain rises 0.5 to 2 dB before it compresses. Flat gain needs an
       effective emitter resistance near 50 Ω or about 10 mA at back-off, which costs the gain
       row or the share row.
     - medium
     - None that keeps the specification's rows (doc/notes/gain_expansion.md).
     - row gain_flatness (pending)
   * - S3
     - rsil emitter resistors exceeded their contact current rating.
     - low
     - Every emitter resistor is rppd, at most 0.75 mA/µm against 1.2 mA/µm.
     - layout note out_pair_layout.md
   * - S4
     - At 125 °C the operating point from zero gives NaN in the self-heating of npn13G2.
     - low
     - The power-down benches give node A and the reference as 0 V in their .nodeset, the awake
       ones the awake state.
     - sparam, burst, burst_low and pdown at the hot corners
   * - S5
     - The detector law alone cannot give the back-off share: an emitter-bypassed detector with
       Vb − Vbe of 30 to 60 mV raises its current 2 to 2.5 times from Pc − 10 dB to Pc,
       while about 3.5 times is needed.
     - high
     - A threshold section of six devices whose bases sit 0.15 V under Vb idles at cut-off and
       adds current only near full power. The law section is mostly unbypassed, so it stays
       flat at back-off (doc/notes/backoff_share.md).
     - row backoff_current (worst 39.4%) and backoff_mismatch
   * - S6
     - At slow_hot the mirror output ran out of headroom at Pc: the series device dropped
       0.65 V and the pass device 0.2 V.
     - high
     - xms widened to 160 µm, the pass to 120 µm, the mirror devices to 40 µm, the cascode to
       80 µm (doc/notes/mirror_headroom.md).
     - row detector_vce; idd_ma at slow_hot
   * - S7
     - When EN fell, the pass opened before the mirror stopped, and the mirror charged the
       isolated node A to 1.69 V, above the 1.65 V of the sg13_lv pass device.
     - high
     - The detector is cut first, and the pass gate rises over about 5 ns through a weak
       pull-up, so node A relaxes toward its idle level before it is cut off. The clamp and
       the precharge follow a NOR of en_lv and the pass gate (doc/notes/power_down.md).
     - rows burst_lv_vmax and burst_low_lv_vmax
   * - S8
     - The driver Vce reached 1.52 V at Pc at tt.
     - high
     - The collector feed resistor raised to 260 Ω, which centres the collector swing.
     - row vce_max
   * - S9
     - In overdrive node A reached 1.6 V through 150 Ω of pass and R_ave.
     - medium
     - 75 Ω in all. Node A stays under 1.51 V up to Pc + 8 dB.
     - row compress_lv_vmax
   * - S10
     - Magic extracts every MOS finger as a device of its own, so the 128-finger header made
       the extracted chain run about twice as long.
     - medium
     - layout/merge_fingers.py writes each multi-finger device as one, and the configurations
       name that netlist as the extracted one. signoff matches it to the schematic.
     - LVS of the merged netlists in every configuration
   * - S11
     - The stability bench could not pull the Vb diodes far enough through VBADJ to set the Pc
       bias.
     - medium
     - VBADJ is now the threshold tap, 3.2 kΩ, which the bench pulls through 1 kΩ.
     - row pc_bias_match
   * - S12
     - The top-base capacitor of 0.1 pF left a TopMetal1 neck under 1.64 µm (TM1.a).
     - low
     - Wider strap to the top plate.
     - DRC in signoff/out_pair.toml
   * - S13
     - At the crossing ss transistors, 125 °C, 1.9 V with best-case passives the back-off share
       reached 45.0%, and the compress operating point failed at ff, 1.9 V, 125 °C.
     - high
     - Threshold resistor cut from 165 to 100 Ω (43.1% there), and compress starts from the
       awake state.
     - make crossings, recorded in doc/notes/crossings.md
   * - S14
     - With the extracted blocks the share at fast_hot rose from 43.4 to 46.4%, because the
       wiring capacitance on the detector bases cuts their swing.
     - high
     - Stronger threshold section and less law idle (doc/notes/backoff_share.md).
     - row backoff_current

Model and faults
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The plan puts τ between 4 and 10 ns. The fitted pole is 2.7 to 3.8 ns over the corners,
       below 4 ns. At 3 ns the 5.8 GHz ripple at node A is still 41 dB down, so the 40 dB aim of
       the lower bound holds.
     - low
     - None. The upper bound, which the wake needs, is held by a row.
     - model bench prints tau_ns (row model_tau)
   * - M2
     - A reference current forced by an ideal source read 0.3 dB more gain than the chain, since
       R_ave and C_ave load the reference at RF, and the model compression missed by 0.27 dB.
     - medium
     - The model bench holds node A with a source and reads the reference through a zero-volt
       probe (doc/notes/model.md).
     - row model_compression
   * - M3
     - The fits of the gain law (slow_hot, 0.55 dB), the driver swing (5.3%) and the detector law
       (6.3%) stopped on the first cut of the bench.
     - medium
     - Sweep within the unsaturated range, a Rapp curve for the driver swing, and a weighted
       quartic for the law (doc/notes/model.md).
     - row model_compression at every corner; tests/test_fit.py
   * - M4
     - The model's fundamental is fitted at the bias of Pc. Far past P1dB the bias keeps rising
       while the polynomial's terms stay at their Pc values.
     - low
     - None. The model is compared with the transistors at Pc (row model_compression) and along
       the sweep at tt in the records.
     - doc/records/compression.md
   * - M5
     - C_ave ten times too large cannot be planted as a fault without redrawing bias_gen, whose
       script sizes its capacitor band for the present C_ave.
     - low
     - The model fault is the driver's series input inductor ten times too large
       (doc/notes/faults.md).
     - fault drv_input_inductor fails row model_gain
   * - M6
     - The model woke in 6 ns through a fixed rail pole, where the transistors take 28 to 47 ns,
       so a burst simulated on the model would start too early.
     - medium
     - tau_wake is fitted from a wake of the chain at Pc − 10 dB, through two equal poles
       (doc/notes/model.md).
     - model bench prints wake_tau_ns and its drift; doc/records/burst.md compares the wakes at tt
   * - M7
     - CI takes 34 minutes on an idle 8-core machine against the 30 minutes that the
       specification aims at: the model bench takes about 6 minutes a corner, and the model fault
       reruns it at every corner (606 s for both faults). With the model fault on the output match it took 38 minutes,
       because that fault drives the driver 12 dB harder in every chain run.
     - low
     - The model fault sits ahead of the driver, and the chain runs of the model bench were cut
       from eight levels to six. No row is dropped to save time.
     - CI time in the README

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - On every wake the driver conducted 4 to 5 mA while its collector still sat near VDD (Vce
       up to 2.09 V), because its bias reference charged 3.75 pF from 0.3 mA while the RF was
       already on.
     - high
     - The driver collector hangs on vddb (D5), and a 4.7 pF capacitor from vddb to the driver
       reference delivers the 4 pC that the base and its input DC block need as the rail rises,
       so the bias is up before the collector (doc/notes/wake.md). pd_sw holds the output-pair
       reference off until the header is on and starts the detector a few nanoseconds after the
       rail, so node A does not overshoot at wake (doc/notes/pd_sw.md).
     - burst and burst_low print the largest Vce of every HBT over the whole record while it
       conducts (threshold in E8), with the device named (rows burst_vce_max and
       burst_low_vce_max, at most 1.5 V)
   * - C2
     - The mid node sat at 0.95 vddb − Vbe, so at fast_cold the top device reached 1.55 V in a
       −10 dBm burst and 1.58 V at Pc + 6 dB, and the bottom device 1.51 V at fast_hot.
     - high
     - The lower leg of the top-base divider ends in two diodes, so the mid node sits near
       0.55 vddb at every temperature, and the divider is stiff enough that the top base current
       at 125 °C does not saturate the bottom devices (doc/notes/top_base.md, ten attempts).
     - rows vce_max and vce_sweep (Pc + 6 dB), burst_vce_max, overdrive_vce_max
   * - C3
     - Nothing limited the bias in overdrive: 2.1 to 2.35 mA of reference and 40 to 41 mA of
       supply at the fast corners, and the output folded back by up to 2.8 dB.
     - high
     - A swing clamp in out_pair takes reference current once the collector swing exceeds about
       0.6 V peak, and the current-fed driver saturates without folding back
       (doc/notes/overdrive.md). The RF input is rated at 0 dBm available.
     - bench overdrive at 0 dBm and Pc + 6 dB (rows overdrive_vce_max, overdrive_lv_vmax,
       overdrive_veb_reverse, overdrive_idd, overdrive_foldback and its settling rows)
   * - C4
     - With VDD_LOGIC present and VDD absent the precharge of node A back-fed VDD through
       drain-well junctions (26 µA at tt, 72 µA at fast_hot).
     - high
     - The precharge conducts only while VDD is present (doc/notes/pd_sw.md).
     - pdown with VDD at 0 V through 10 kΩ and EN low (row pd_backfeed, at most 1 µA from
       VDD_LOGIC at 125 °C)
   * - C5
     - An open EN pin left the enable buffer's input floating.
     - low
     - A weak pull-down on EN in the VDD_LOGIC domain (doc/notes/pd_sw.md).
     - pdown with EN open (row pd_en_open, at most 2 µA at 125 °C)
   * - C6
     - The reference-current path ran 3 to 6 times over the kit's current density in pd_sw, and
       bias_gen's Metal3 rows and the output emitter-resistor heads sat at their limits.
     - high
     - The wires that this round added are sized from the SG13G2 Process Specification,
       section 2.15, with a table in each layout note. The redraw of the old wiring is later work
       and is listed in signoff/pending.
     - the current-density tables of doc/notes/out_pair_layout.md, bias_gen_layout.md and
       pd_sw_layout.md; signoff/pending
   * - C7
     - The output-pair base and top-base buses were single 0.24 µm Metal1 bars, the top base fed
       from one end, which a capacitance-only extraction cannot see.
     - medium
     - The top-base bus is now fed from a Metal3 strip at every gap between top devices. The base
       bus spine is later work.
     - doc/notes/out_pair_layout.md; signoff/pending
   * - C8
     - The base and ref pins lay inside the out_pair array and col had no ground beside it.
     - low
     - Later work, with the floorplan of the core.
     - signoff/pending
   * - C9
     - The model agreed with the transistors only at Pc.
     - high
     - Later work: one complex gain of drive and bias, fitted on a grid. The model bench refits
       the present model at each corner on the new circuit.
     - row model_compression; signoff/pending
   * - C10
     - The gain rose 2.0 dB at tt and 2.3 dB at fast_hot from small signal to Pc.
     - high
     - The driver is current-fed (a bypassed emitter resistor holds its mean current), so it
       compresses gently against the output pair's rise, and a branch of the PMOS mirror adds to
       its resistor-set bias with level. The rise at tt fell to about 1.3 dB and at fast_hot to
       about 1.9 dB. It cannot be cancelled at every corner, because the resistor-set driver
       current spreads from 1.85 to 3.0 mA over the corners (doc/notes/gain_expansion.md,
       thirteen attempts).
     - row gain_flatness (pending); curve prints the transistors' AM-PM from Pc − 10 dB to
       P1dB in 2 dB steps (row ampm_transistors, 9.28° at tt with the drawn blocks extracted,
       ``signoff sim signoff/tahbias.toml curve --corner tt --samples 0`` on commit 8ac1d2c);
       compress prints H2 and H3
   * - C11
     - ``.ci/run`` took 34 minutes on 8 cores.
     - medium
     - The burst and burst_low records are 200 and 250 ns instead of 450 ns, each burst still
       80 to 100 ns long and shown settled. The input-inductor fault fails the gain row of the
       sparam bench, about 2 minutes a corner, in place of the model's gain row, which reran the
       model bench at five corners. compress runs four levels instead of six. The records that the
       slow_cold creep needs grew to 60 ns (doc/notes/settling.md). CI still took 50 minutes,
       because the model bench ran its eleven chain runs one after another and started late. It
       now runs four of them at a time, each in its own folder, and the three block
       configurations run beside the chain's, so ``.ci/run`` on a clean clone took 23.6 minutes
       (doc/notes/ci_time.md).
     - the CI time in the README
   * - D1
     - A linear law that holds the output pair's transconductance at idle needs only about
       7.5 mA at Pc and breaks the share row.
     - high
     - The output array stays ballasted and current-fed at 16 to 21 mA at Pc, and the rise is
       taken out in the driver (C10).
     - rows backoff_current and gain_flatness at every corner
   * - D2
     - Without emitter resistors the array is voltage-fed, and self-heating adds 0.4 to 0.5 dB of
       rise.
     - high
     - The 200 Ω emitter resistors stay. The hand runs and benches include the self-heating of
       npn13G2 (selft = 1), so every figure of the rise counts it.
     - row gain_flatness; compress prints the output-pair current
   * - D3
     - At flat gain Pc + 6 dB leaves each device of the stack about 1.4 V even with a perfect
       split, and the −10 dBm wake input lies above a Pc + 6 dB clamp at the fast corners.
     - high
     - The clamp is set by the collector swing itself, not by a bias level, so the wake and
       burst settle in whatever state the swing asks for, clamped or not.
     - rows overdrive_vce_max, burst_vce_max and vce_sweep
   * - D4
     - An attenuator ahead of the driver would cost the gain row at slow_hot.
     - high
     - Not built; the attenuator is later work of the specification's Scope section.
     - signoff/pending
   * - D5
     - With the driver collector on VDD its Vce is VDD − I·260 Ω while the bias ramps, so a burst
       Vce row fails however fast the bias starts.
     - high
     - The collector feed moved to vddb (the header carries it) and the bias follows the rail
       (C1).
     - rows burst_vce_max and burst_low_vce_max

Lesser remarks of the third round
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Remark
     - Severity
     - Answer
     - Covered by
   * - L1
     - Node A sagged 0.2 to 0.4 V for 20 to 30 ns after EN, because the falling driver collector
       pulled the AC-coupled detector bases down, and its precharge sat up to 0.3 V above idle.
     - low
     - The driver collector now rises with vddb at wake instead of falling from VDD, so its step
       pulls the detector bases up, not down, and at fast_cold it made node A overshoot to 1.6 V
       and the top devices conduct at 1.61 V. The detector switch now closes a few nanoseconds
       after the rail, once that step has decayed. The precharge is one sg13_hv threshold below
       VDD_LOGIC, about 0.1 V lower than before (doc/notes/pd_sw.md, doc/notes/wake.md).
     - burst prints nodea_wake_v and the Vce of every HBT over the wake; rows wake,
       wake_low_level, burst_vce_max and burst_low_vce_max
   * - L2
     - The top bases showed −0.5 to −1.5 Ω from 20 to 200 GHz at idle at fast_cold.
     - low
     - 25 Ω in series between the top-base divider node and the top-base bus.
     - rows rollett_k and delta at the idle and Pc bias points
   * - L3
     - The bottom devices reached soft saturation at Pc at the slow corners (Vce down to
       0.27 V).
     - low
     - Not changed: the bottom Vce still falls to about 0.26 V at Pc at slow_hot, because the
       split that holds the fast corners in overdrive leaves the mid node at 0.96 V at 1.9 V.
       The compression row holds there with margin.
     - row compression at slow_hot and slow_cold
   * - L4
     - The datasheet's largest Vce at Pc was the driver's and did not name it.
     - low
     - The benches print the Vce of each device group and name the device that sets the largest;
       the datasheet names it.
     - compress vce_*_max_v; burst, burst_low and overdrive vce_on_*_max_v
   * - L5
     - The out_pair note gave 133.2 by 24.1 µm where the GDS was 121.2 by 24.07 µm.
     - low
     - The note gives the size read from the present GDS.
     - doc/notes/out_pair_layout.md
   * - L6
     - Two track names in bias_gen.tcl were swapped (vbadj_y carried vb).
     - low
     - Renamed so that each name says what it carries.
     - LVS of signoff/bias_gen.toml
   * - L7
     - The layout pictures had no pin names or scale.
     - low
     - Later work, with the picture script.
     - signoff/pending
   * - L8
     - The upper-row substrate tie of out_pair had no metal path to VSS.
     - low
     - Later work, with the redraw of the array.
     - signoff/pending

Fourth round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - Two switched sections of the planned gain-step attenuator lose 1.51 to 3.18 dB at ss,
       125 °C in the 0 dB state with the channels biased at 0.3 V, so the chain's gain at
       slow_hot would fall under the 12 dB row.
     - high
     - Belongs to the attenuator, which is not built yet (signoff/pending, attenuator). The plan
       drops the channel bias and absorbs the switch capacitance into a low-pass line.
     - not yet run; the attenuator's own rows when it is built
   * - E2
     - The on bridge switches' junction capacitance turns the phase of the 0 dB state by up to
       28° against the attenuating states.
     - medium
     - Belongs to the attenuator, not built yet.
     - not yet run; the attenuator's step and phase rows
   * - E3
     - With the channels biased at 0.3 V and the shunt arms DC-coupled, each step moves the
       driver input by −0.28 V in the middle of a burst.
     - medium
     - Belongs to the attenuator, not built yet.
     - not yet run; the attenuator's settling row
   * - E4
     - fast_cold, −10 dBm, awake: VDD_LOGIC and EN falling to 0 V in 10 ns put 1.45 V on an
       output top device carrying 332 µA, and pulled pd_lv to −0.53 V and enb to −0.33 V,
       because the fast reference clamp was gated from the VDD_LOGIC domain.
     - high
     - A reference clamp in the VDD domain (xmn_clamp, sg13_hv 64/0.45 µm, about 34 Ω like
       xmn_ref) is driven from en1 beside the second stage of the buffer chain, so it comes on
       before the header opens, and node A drains into it through the pass. Two weak sg13_hv
       ties on pd2 hold enb and pd_lv at VDD_LOGIC in power-down (doc/notes/pd_sw.md,
       doc/notes/power_order.md). pd_sw was redrawn and passes DRC and LVS. The lowest sg13_lv
       node still reaches −0.32 V at slow_cold and is listed.
     - power_order at every corner: logic_loss_vce_max, logic_loss_lv_vmin, power_order_vce_max;
       signoff/pd_sw.toml
   * - E5
     - An input step of 3 dB near Pc reached its final output only after a tail of 13 to 14 ns,
       which the model, fitted from a node-A step alone, did not have.
     - medium
     - The model bench runs an envelope-step record on the transistors (Pc, Pc − 3 dB, Pc,
       Pc + 3 dB, Pc) and prints the settling of each step, and the model's bias state has a
       second pole fitted from it (doc/notes/envelope.md). The transistors settle in 26.8 to
       37.4 ns against the 20 ns of the row, because the driver branch of the PMOS mirror closes a
       positive loop through the driver's bias. The row is listed; the circuit is not yet changed.
     - model bench: envelope_settle_ns, with envelope_error_db printed (model against
       transistors)
   * - E6
     - The driver's 100 Ω emitter resistor and 270 Ω collector feed, rppd 2 µm wide, carried 2.9
       to 3.5 mA, more than the 1.2 mA/µm that the project uses for rppd.
     - medium
     - Not yet done: listed as drv_resistor_width.
     - signoff/pending
   * - E7
     - A 20 mV step on VDD at Pc moved the output 0.70 dB/100 mV within 1 ns.
     - low
     - Not a fault for a radio on a buck regulator. The curve bench steps VDD by 20 mV at Pc
       and prints the change 1 to 3 ns after the step and 15 to 20 ns after it, in dB per
       100 mV, at every corner, and the datasheet lists both.
     - curve, pushing_fast_db_per_100mv and pushing_db_per_100mv (printed, no row)
   * - E8
     - The stress rows counted a device as conducting above 0.1 mA of emitter current, so the
       detector devices (40 to 48 µA each) never counted.
     - low
     - A device now counts once its emitter current passes 5% of its own peak in the record,
       at most 0.1 mA (3% of the kit's 3.5 mA rating of one npn13G2 emitter) and at least 1 µA,
       more than the whole chain leaks in power-down (tahbias.waveform.conducting_threshold and
       its test). The detector devices count, and no device is counted later than before.
     - rows burst_vce_max, burst_low_vce_max, overdrive_vce_max, logic_loss_vce_max,
       power_order_vce_max
   * - E9
     - compress read the gain at four levels only, so the rise peaked between its points: on the
       schematics decks in 2 dB steps found 1.62 dB at tt (Pc − 2 dB) and 1.26 dB at slow_hot
       (Pc − 4 dB), where it read 1.41 and 0.35 dB. The 1 dB point was interpolated across 3 dB.
     - high
     - A curve bench reads gain and phase in 2 dB steps from Pc − 12 dB to Pc + 8 dB at every
       corner in one staircase record whose every step shows settled, and gain_flatness and
       ampm_transistors come from it. compress steps by 2 dB from Pc to Pc + 6 dB for op1db
       (doc/notes/gain_curve.md). On the schematics at tt the curve reads 1.585 dB at
       Pc − 2 dB, within 0.04 dB of the held-out decks (`signoff sim signoff/tahbias.toml curve
       --corner tt --schematic --samples 0`).
     - curve at every corner: gain_flatness, ampm_transistors, curve_settled_current and
       curve_settled_output; op1db on compress
   * - E10
     - fast_hot, ten mismatch samples, blocks extracted: the back-off share was 43.88% nominal and
       up to 45.86% in one sample, and the locked mismatch rows run at tt only.
     - high
     - Not yet met. The own row backoff_mismatch_fast_hot (benches/backoff.toml) runs the ten
       samples at fast_hot through ``make backoff-fast-hot``, outside CI for its 35
       core-minutes, and is listed until CI runs it and the nominal share is at most 41.5%.
     - backoff_mismatch_fast_hot (make backoff-fast-hot); signoff/pending
   * - E11
     - Two tones 3 dB below Pc gave an upper third-order product 7 to 10 dB above the lower one,
       and doc/records/ still held IM3 of a circuit that no longer exists.
     - medium
     - The two-tone record of ``make records`` prints both products and both tones at 10, 20 and
       40 MHz spacing, and each record names the commit it ran on. At tt the transistors give
       −28.8 and −20.3 dBc (10 MHz), the model −22.6 and −21.8 dBc: the model's two poles do not
       give the asymmetry, because its odd terms are fitted at the bias of Pc (model_grid,
       doc/notes/envelope.md).
     - make records (two-tone record, both products); model_grid in signoff/pending

sg13_hv devices
---------------

Every sg13_hv device holds more than 1.65 V in some state, except the two whose reason is given
in the table. Every other MOS device is sg13_lv.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Device
     - Voltage held
     - State
   * - pd_sw xmn_shift, xmp_weak
     - shift swings from VSS to VDD (2.1 V)
     - every transition of EN
   * - pd_sw xmp_c1 to xmn_c4
     - inverter chain on VDD
     - always
   * - pd_sw xmp_head
     - VDD from source to drain
     - power-down
   * - pd_sw xmn_rail
     - VDD from drain to source
     - awake
   * - pd_sw xmn_gate
     - vddb (2.1 V) from gate to bulk
     - awake
   * - pd_sw xmn_keep
     - pd (VDD) from gate to bulk
     - power-down
   * - pd_sw xmn_feed
     - VDD from gate to bulk
     - always
   * - pd_sw xmn_pre
     - under 1.65 V; its higher threshold sets the precharge of node A lower, nearer idle
     - power-down
   * - pd_sw xmn_hold
     - under 1.65 V; in series with xmn_gate and drawn in its row
     - awake
   * - bias_gen xms
     - VDD from gate to well; up to VDD − 0.7 V from source to drain when node A starts from
       0 V
     - power-down, first wake
   * - bias_gen xmc
     - vddb (2.1 V) from gate to bulk
     - awake
   * - bias_gen xmst
     - vddb from drain to source while node A is at 0 V
     - first wake
   * - bias_gen xmkill
     - its drain st rises to vddb
     - first wake
