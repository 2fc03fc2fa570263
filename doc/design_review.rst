Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked cases through
the plan by hand and with small numeric models, and reported only faults that they could show. The table keeps
each finding, the fix that the plan took, and the run that covers it today. A state of *met* names a run whose
figure holds, *open* a run whose figure does not hold yet (it stands in signoff/pending), and *not built* a part
that does not exist yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - DR1
     - One degree of integrator lag at 1 MHz in every cell moves the edge +5.8 % and the ripple to 0.90 dB,
       and 50 dB of DC gain moves it -0.94 %. The master cannot remove either.
     - critical
     - Phase error within 0.1 degree at 1 MHz at every corner, DC gain 60 dB or more, assistant amplifiers of
       150 MHz or more into the cascode gate.
     - gm_loops phase_error_deg and dc_gain_db at every corner; cal edge_error_pct. Open: phase_error_deg spans -0.200 (ff_cold) to +0.168 (ss_hot), dc_gain_db 59.7 at ss_hot (gm_loops, extracted gm_cell); calibrated edge -1.52 to +1.38 % at every corner (cal, .ci/run of 27f58b7).
   * - DR2
     - With the cell's inversion unaccounted for, the node 1 and node 2 loop has no inversion and the outputs
       rail, and in the master every trial reads negative.
     - critical
     - A sign convention for the cell and a wiring table for every ladder position. The cell's outp drives the
       capacitor's negative plate in the straight window.
     - pins out_dc_mv, out_cm_error_mv and gain_db; master_trial dec_code0 and dec_code63. Met: out_cm_error_mv 0.56 and gain_db -0.004 at tt (pins); dec_code0 0 and dec_code63 1 at tt, ss_cold, ss_hot (master_trial, schematic).
   * - DR3
     - At ss_cold, 1.62 V, a transmission gate of nfet_01v8 and pfet_01v8 passing 0.9 to 1.1 V is about
       80 kOhm, so precharge is incomplete and the edge lands about 25 % low.
     - critical
     - pfet_01v8_lvt beside the nfet in every switch passing 0.8 to 1.1 V, 8 kOhm or less at ss_cold, 1.62 V.
     - switch_ron ron_max_kohm and precharge_residue_mv at ss_cold, ss_hot and ff at 1.62 V (make switch_ron);
       cal at ss_cold. Met: ron_max_kohm 6.19 at ss_cold, 3.27 at ss_hot, 1.98 at ff_cold with vdd = 1.62 V; precharge_residue_mv 0.015 or less (switch_ron, schematic).
   * - DR4
     - With vcm at 0.9 V, the triode pair leaves triode at the 0.8 V input trough at ss_cold and ss_hot.
     - serious
     - vcm = 1.0 V, steps at 1.1 and 0.9 V, Vtune about 0.15 V at tt, and the headroom rule with the kit's values.
     - gm_loops vdsat_margin_mv at every corner; cal thd_dbc. Met: vdsat_margin_mv 45 mV or more at every corner (gm_loops); thd_dbc -57 dBc or better at every corner (cal, schematic).
   * - DR5
     - Outputs parked at vcm and input steps inside the window lose about 2 % of the step.
     - serious
     - Outputs parked at vstepp and vstepn, inputs switched while parked, two half-windows on clock edges
       gated from registers, 13 cycles a bit.
     - master_trial k_error_pct at tt, ss_cold and ss_hot (make master_trial). Met: k_error_pct -0.18 to +0.10 at tt, ss_cold and ss_hot (master_trial, schematic).
   * - DR6
     - An AC after the transient takes a fresh operating point with the logic at reset, so the DAC sees the
       reset code. A separate THD transient restarts calibration.
     - serious
     - One transient (calibration, then the tone), then an AC at the code read at done, entered by pins.
     - cal ac_code against code; unit test test_ac_code_must_equal_the_calibrated_code. Met: ac_code equals code at every corner (cal); the unit test passes.
   * - DR7
     - Four CMFB loops share node 1, so its crossover is about 3.8 times that of one cell.
     - serious
     - gm_loops builds node 1 as it stands and breaks all four senses together.
     - gm_loops cmfb_pm_deg at every corner; startup cm_overshoot_pct. Met: cmfb_pm_deg 62.9 or more at every corner (gm_loops); cm_overshoot_pct 3.8 % or less at every corner (startup, schematic).
   * - DR8
     - Assistant offsets set each cell's Gm as K(Vtune + Vos). At ff_cold a 2 mV sigma gives 3.9 % at three
       sigma between master and filter.
     - serious
     - Assistant offset sigma within 0.5 mV at the lowest Vtune.
     - The model bench's own seeded samples of gm_cell at the calibrated Vtune, and make mismatch_cal. Partly met: a cell's Gm mismatch referred to Vtune is 0.55 mV at ff_cold against the 0.5 mV aimed at for the assistants alone, its Gm sigma is 0.49 % at ff_cold and 0.22 to 0.36 % at the other corners, and the
       model's three-sigma residual of the calibrated edge is 1.81 to 2.48 % (model, .ci/run of 9de6832). The eight mismatch_cal samples at ff_cold gave 3.84 % at three sigma (f0711f7), inside 5 %.
   * - DR9
     - A 20 us start-up row in calibration mode cannot pass, and the master and preamplifier enables are never
       shown.
     - serious
     - startup runs in pin mode; the cal bench measures enable_cycles and repeats calibration after a second
       reset.
     - startup settle_us at every corner; cal enable_cycles and recal_code. Met: settle_us 4.8 to 7.9 us after a power-up in the first range and 13.1 to 13.5 us in the second, which holds the banks for 12 us after reset (startup); enable_cycles 14.1 or less at every corner, and recal_code, now the second range's calibration, equal to code at every corner (cal, extracted gm_cell, .ci/run of 5b71e79).
   * - DR10
     - The StrongARM must regenerate at ss_cold, 1.62 V, where the pfet and nfet thresholds add to about the
       supply.
     - minor
     - Check regeneration there and use lvt devices in the latch where needed.
     - comparator decide_ns and correct at ss_cold with 0.35 mV (make comparator). Met: decide_ns 1.16 and correct 1 at ss_cold (comparator, schematic); offset sigma 0.52 mV at tt on 30 samples.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R2.1
     - Common mode inverts from node 1 to node 2 and back, which is positive feedback that only the CMFF and
       the CMFB hold. Floating capacitors do not load the common mode, so node 2 may ring against nodes 1
       and 3 near 6 MHz, and gm_loops, with node 1 alone, would not show it.
     - serious
     - Every node carries 1 pF a side to vss (five cap_mim_m3_1 units), and the floating capacitors are smaller by half of it. The PMOS loads stay 72/3, because 90/5 loads slowed the feed-forward until the ladder oscillated.
     - startup cm_overshoot_pct and settle_us on the whole closed ladder at every corner. The case held: the ladder oscillated at 6.2 MHz at ss_hot (cal) and rang after the step. Met now: cm_overshoot_pct 3.8 % or less at every corner (startup, schematic).
   * - R2.2
     - No configuration of kind analog checks a drawn gm_cell, so a later layout change could short a net
       while the attenuation row, which is for extracted cells, passes on the schematic.
     - serious
     - A configuration of kind analog for gm_cell with DRC, LVS and a layout fault, and the cal bench on the
       freshly extracted netlist in all nine positions, failing when it is missing.
     - signoff/gm_cell.toml and the cal bench of signoff/achora.toml on the extracted cell. Met: see its row under
       the review of the first cut below.

Review of the first cut
-----------------------

The first cut met every built row on the schematic at the five corners. Its review worked the calibration
through mismatch and through the layout still to come, and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - C1
     - Eight fixed-seed samples of the cal bench ended on codes 6 to 13 at ff_cold (one sigma about 2.2
       codes) and 54 to 57 at ss_hot. At three sigma the search reaches code 2 at ff_cold, and the extracted
       cell's capacitance moves every code upward. A sample that ends on code 0 or 63 stops tracking.
     - serious
     - The tuning range is widened to 0.083 to 0.29 V at 2.0 % a code (reviewed below as an architecture
       change), so the nominal code lies at least three sigma plus three codes from either end.
     - make mismatch_cal (8 samples of cal at ss_hot and ff_cold, extracted gm_cell). Met: ss_hot codes 52 to 54 around 53 (sigma 0.83, 10 codes
       to the top against 5.5), ff_cold 11 to 16 around 13 (sigma 1.81, 13 codes to the bottom against 8.4).
       The crossings end on codes 17 to 49 (make crossings).
   * - C2
     - assist_pm was 47.2 deg at ff_cold, and 30 samples of gm_loops at ff_cold spanned 44.4 to 50.5 deg, so
       some samples missed 45 deg. Layout adds capacitance on xa and ga.
     - serious
     - Compensation on ga and gb raised to 150 fF, cross capacitors recentred (147 fF on the extracted cell).
     - The locked assist_pm row of signoff/gm_cell.toml on the extracted cell at every corner, and the own row
       assist_pm_mismatch (30 samples at ff_cold). Met: 52.1 to 54.1 deg over the five corners on the extracted cell, and 49.1 to 53.2 deg
       over the 30 samples at ff_cold (.ci/run of 27f58b7).
   * - C3
     - One of eight ss_hot samples read enable_cycles = 22.0, because its parked master outputs never came
       within 1 mV of vcm, which mismatch alone can prevent.
     - serious
     - enable_cycles judges each parked output (its mean over a clock period) and each bias against its own
       level two cycles before the first precharge, as the startup bench does.
     - cal enable_cycles at every corner, and its figure on the samples of make mismatch_cal. Met: 14.01 to 14.12 cycles on the ss_hot samples and 10.28 to
       10.38 on the ff_cold samples (make mismatch_cal, extracted gm_cell).
   * - C4
     - Before `make rtl`, the cal bench ran with dead logic and failed with "0 done edges".
     - minor
     - The cal and idle benches stop at once with a message that names build/rtl/sar.vvp and `make rtl`.
     - tests/test_cal_bench.py. Met: the tests pass.
   * - C5
     - The startup bench ramps the supply in 1 us while the code pins sit at the full supply.
     - minor
     - benches/startup_ramp.sp ramps the supply in 100 us with the code and park pins following it.
     - make crossings (crossings/achora.toml, outside CI) at tt and the six crossing corners. Met: every node at its operating point by the end of the
       ramp at all seven, common-mode ringing 3.9 % or less (ss_passive_low_cold), make crossings on f0711f7.
   * - R2.2
     - As in the second review.
     - serious
     - signoff/gm_cell.toml (kind analog) with DRC, LVS, extraction and the planted layout fault
       cascode_gate_on_ga; gm_cell's layout key in signoff/achora.toml, so every bench there simulates the
       extracted cell in all nine places.
     - `signoff run signoff/gm_cell.toml`: DRC clean, LVS match (38 devices, 9 ports), the layout fault
       caught by LVS. Met.

Review of the tuning range change
---------------------------------

The change of the tune DAC (2.0 % a code instead of 1.7 %, top 0.30 V instead of 0.27 V) was reviewed by a
reviewer with no part in it, given only the specification and the changed plan. The reviewer's cases are
below. The range was then set to 0.083 to 0.29 V (top 0.29 V) because of F2 and F5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - F1
     - The fixed lines of the edge budget (code step 1.0 %, phase 0.65 %, C_m 1.0 %, windows 0.5 %) add to
       3.15 %, above the 3.0 % that the plan allows without mismatch, where 1.7 % a code gave 3.0 %.
     - serious
     - None in the circuit. The lines are worst-case bounds that stack, and the edge without mismatch is
       measured directly at every corner.
     - cal edge_error_pct at every corner (signoff run signoff/achora.toml). Met at the five corners: -1.52 to +1.38 % (.ci/run of
       27f58b7, extracted gm_cell), after the ladder units were made 1 % smaller. The crossing ff_hot_low
       reads -2.30 % (make crossings).
   * - F2
     - With the plan's Vth of 0.51 V at ss_hot, the triode rule allows Vtune up to 0.262 V, so the codes
       above about 56 at ss_hot break it and a wider top adds no usable range.
     - serious
     - Top lowered from 0.30 to 0.29 V. The headroom is taken from the transistors rather than the hand
       value: gm_loops measured 45 mV beyond the 50 mV rule at ss_hot's calibrated Vtune on the extracted
       cell, so the ceiling there lies about 0.28 V.
     - gm_loops vdsat_margin_mv at every corner; THD of the mismatch samples at ss_hot (make mismatch_cal).
       The eight ss_hot samples read -58.2 to -55.3 dBc of THD (make mismatch_cal, extracted gm_cell).
   * - F3
     - The plan writes C_m = sqrt(r) Gm T/2 + C_o, but C_o integrates in parallel with C_m, so the drawn
       capacitor must be the target less C_o. As written the threshold moves by about 1.3 %.
     - serious
     - The plan's sign was wrong. The built master sizes C_m on the whole effective capacitance (21 units,
       C_eff 4.537 pF at tt with the extracted cell), so C_o is already taken off.
     - master_trial ceff_pf and k_error_pct at tt, ss_cold and ss_hot. Met: k_error_pct +0.18 to +0.27 %
       (master_trial, extracted gm_cell, other blocks schematic).
   * - F4
     - 100 um2 per assistant input gives 0.59 mV with the plan's A_VT, not 0.5 mV, which raises the random
       line of the edge budget to 1.79 % and the total to 4.94 %.
     - serious
     - None in this change. The built inputs are 80 um2, and the whole calibration is run on mismatch
       samples, which measures the random edge error itself.
     - make mismatch_cal edge figures and the model's three-sigma residual. The eight samples at ff_cold gave edges of -2.06 to +1.71 % (sigma 1.28 %), at
       ss_hot -2.01 to +0.44 % (sigma 0.85 %), extracted gm_cell (f0711f7). The model gives 2.48 % and 1.81 % at three sigma there (.ci/run of 9de6832), about a third below the samples.
   * - F5
     - The ff_cold sigma of 2.2 codes comes from 8 samples. Its one-sided 95 % upper bound is 3.95 old
       codes, which asks for 13.1 new codes at the bottom, more than the 11.7 that the schematic gives with a
       top of 0.30 V.
     - minor
     - Top lowered to 0.29 V, which moves every code up by 1.7 codes (ff_cold about 13.5 on the schematic).
     - make mismatch_cal at ff_cold. Met on 8 samples: nominal code 13 against 8.4 codes from the sample sigma and 12.8 from its
       95 % upper bound.

Review of the second range
--------------------------

The second range (range_unit banks switched out by bank_on, on the same cells and calibration) was reviewed by
a reviewer with no part in it, given only the specification and the changed plan, who worked cases by hand and
with an ideal ladder in numpy. Each case was checked against the landed model before the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R3.1
     - Every corner-dependent error that the master cannot see doubles in the second range (the cells' own
       capacitance, 12 % of a node in the first range and 24 % in the second, and the cell's lag in degrees).
       The landed model without rounding spread 2.7 points in the first range and 4.1 in the second.
     - serious
     - Each range centred on its own spread by the unit counts. Both planned mends were solved in the model:
       C_m carrying 14 % of cell-like capacitance narrows the second range only from 4.44 to 4.14 points and
       was not built; a lag that tracks the corners gives 3.88 points and was not built (it needs a change of
       gm_cell, see Lag and DC gain of a cell in place in the design notes).
     - cal edge_2mhz_error_pct and edge_centred_2mhz at every corner, the model's predicted_3sigma_2mhz_pct.
       Met at the five corners: calibrated edge of the second range -2.76 to +1.71 %, the model's mean of its draws plus or minus three sigma -4.80 to +4.92 % (.ci/run of 5b71e79, extracted gm_cell, other blocks on the schematic).
   * - R3.2
     - A power-up in the second range leaves the banks' plates floating near the nodes' 1 V, and a later change
       to the first range grounds them and pulls the common mode down about 0.65 V.
     - serious
     - bank_on high while rst_n is low and through a hold after release, in either range. The hold was first
       the 16 wake cycles, which released the plates while the ladder's common mode was still settling after a
       1 us ramp and gave -127 mV at ss_cold. It is now 48 cycles (Bank hold after reset, design notes).
     - startup range_change_cm_mv at every corner; sar_bench checks bank_on in every case. Met at the five corners: -11.3 to +20.9 mV; sar_bench 0 failures over 263 searches and 134 hold ends (same run).
   * - R3.3
     - The bank switch sized at ss_cold is 1.49 times weaker at ss_hot, 1.33 mrad against 0.9 mrad.
     - minor
     - Sized at ss_hot, 1.62 V: 2/0.15 um, 574 Ohm there.
     - range_unit ron_mrad at every corner (row range_unit_phase). Met: 0.33 to 0.84 mrad at the five corners (same run) and 0.43 to 0.65 mrad at the six crossings.

Review of the built second range
--------------------------------

The built second range (unit counts, 9.955 um units, the bank hold of 48 cycles, the mends not built and the cal
bench's timeline) was reviewed by a reviewer with no part in it, given only the specification and the changed
plan, with small numeric models and no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R4.1
     - The plan added the nominal code's rounded edge to a three-sigma residual, but each mismatch draw rounds
       to its own code. With each draw's rounding, the second range at ss_cold reaches about +5.3 %, and the
       budget table, corrected with the model's residuals and without the unbuilt mend, sums to about 6.5 %.
     - serious
     - The model bench's predicted_3sigma_pct and predicted_3sigma_2mhz_pct are now the draws' own mean plus or
       minus three sigma, the end further from zero. The units were centred on that envelope
       (after this review the ladder units were made 9.97 um instead of 9.955 um, which moves both ranges about 0.3 % down). The lag mend that would give margin needs a change of gm_cell and was not built.
     - model_edge_3sigma_2mhz at every corner. Met, with 0.08 % of margin at ss_cold: -4.80 % (ss_hot) to +4.92 % (ss_cold) (.ci/run of 5b71e79, extracted gm_cell, other blocks on the schematic).
   * - R4.2
     - A floating bottom plate is held only by the switch's subthreshold channel and junction, which rectify
       the signal, so under a tone the plate charges up (about +55 to +62 mV for 0.4 Vpp). A change to the first
       range then grounds it and dips the common mode by about 0.7 to 0.8 times that, near the triode rule's
       margin at ss_hot. The startup bench, with no tone, cannot see it.
     - serious
     - A slow rising edge of bank_on, so that the plates discharge over many common-mode loop time constants.
       Not built. One unit off under 0.1 V a side at 400 kHz charged its plate to +11.8, +32.4 and +40.5 mV
       after 0.1, 0.5 and 2 ms at ff_hot, +2.1, +8.3 and +20.6 mV at ss_hot and -0.1 to -2.6 mV at ff_cold
       (one range_unit, schematic, a bench outside the signoff run); the whole filter with 13 us of tone
       before the change at ss_hot dipped 0.3 mV, because the plates had not charged yet.
     - range_change at every corner (the whole circuit through a change on the slow path, plates at +45 mV,
       the tone on) and bank_discharge (bank_driver bench). Met: -18.3 to +19.4 mV against ±50 mV, and 12.4 to
       39.4 us against 10 us or more (Design notes, Bank driver and the range change under a signal).
   * - R4.3
     - The 400 kHz tone started at 55 us, before the second calibration's done at 59.6 us, and the second reset
       fell at the end of the first THD record.
     - minor
     - The second reset is at 35.5 us and the 400 kHz tone starts at 61 us, after done; THD is read from 65 to
       70 us.
     - cal thd_2mhz_dbc at every corner. Met: -80.7 to -51.6 dBc (same run).
   * - R4.4
     - An AC after the transient takes a fresh operating point, where the logic's bank hold has not run out, so
       bank_on from the logic would be high and the second range's AC would measure the first range.
     - minor
     - None needed: the AC decks run in pin mode, where a bench source drives bank_on through the same kit
       buffer (benches/pin_mode.spice), and the cal bench checks from the transient that the banks were off at
       the second done.
     - cal and pins edge_2mhz_error_pct. Met in the same runs as R3.1.
   * - R4.5
     - The plan named no figures of the second range, and the first range's names would judge it against
       1.0 MHz and 3 MHz.
     - minor
     - Figures of their own: edge_2mhz_error_pct against 2.0 MHz, ripple_2mhz_db, atten_6mhz_db and
       thd_2mhz_dbc at 400 kHz, with the specification's second-range rows.
     - cal and pins at every corner.
   * - R4.6
     - The hold counts from rst_n's release, so a reset released before the supply ramp ends can release the
       plates before the ladder settles, and the port table still said 16 cycles.
     - minor
     - The datasheet asks for rst_n low through the supply ramp and states the hold of 48 cycles. A slow edge
       (R4.2) would remove the dependence and was not built.
     - startup with reset released at the end of a 1 us ramp. Datasheet, calibration sequence.
   * - R4.7
     - The off unit's plate leaks to vss, which adds a real part to the unit's off admittance, and the model
       counts the off unit as a capacitance only.
     - minor
     - The range_unit bench prints off_g_ns beside off_c_ff. The transistor AC decks include the switch's
       off conductance at its operating point, so the calibrated rows hold it; the model leaves it out.
     - range_unit off_g_ns at every corner, model_edge_2mhz. off_g_ns reads 0.001 to 0.28 nS a unit at the five corners (same run), about 7 nS a side on node 1 at the hot corners, and the model's second-range edge stays within +0.73 % of the transistors'.

Checked and found sound by the reviewer: the capacitance arithmetic and the four-to-one cost of capacitance
to vss; the unequal C1 and C3 of the second range, which leave the ripple at 0.50 dB in an ideal ladder; the
switch's phase, noise and static current; the common-mode kick per volt on the plates; the hold and the logic's
sequences; calibration's independence of range2; the cal bench's timeline apart from R4.3; the 9.955 um step;
the first range's rows, which the change does not move.

Review of the noise and range-change plan
-----------------------------------------

The plan for the noise floor and its supply cap, the range change under a signal, what moves the second
range over the corners and CI time was reviewed by a reviewer with no part in it, given only the
specification and the changed plan, by hand and in Python, with no circuit simulated. N1 was then checked
on transistors at the crossing ss_passive_low_hot (cal bench of crossings/achora.toml on 085ed05, extracted
gm_cell: code 39, -1.95 % in the first range and -3.30 % in the second).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - N1
     - The kit's MIM varies apart from its transistors, the master calibrates against MIM, and a second-range
       node holds a larger share of transistor capacitance than C_m. At ss_passive_low_hot the second range
       reads -3.30 % on transistors, and with the corners' spread and mismatch it passes 5 % at three sigma
       (8 samples at ff_cold: -6.27 %). The model counted the cells' MIM cancelling capacitors as transistor
       capacitance and overstated the crossing (-7.4 %).
     - serious
     - The model splits every term into its transistor and MIM parts from a second characterisation at the
       far end of the kit's MIM, and holds the three-sigma edge at each corner's far end in both ranges. The
       plan's mends were tried in the model (a lag held over the corners, C_m carrying cell-like
       capacitance, the cells' port capacitance cut, new unit counts), and the levelled lag was built and
       drawn.
     - model_residual model_edge_3sigma_far_mim and model_edge_3sigma_far_mim_2mhz at every corner, with the
       model's far end moving the kit's resistors with its MIM as the crossings do; make crossings and make
       mismatch_cal on transistors. The model meets the cal bench at the four passive crossings within 0.5
       point (-0.10 and -0.01 at ss_passive_low_hot, model of 4b1f1cb against cal of 748f2ec). Open:
       model_edge_3sigma_far_mim_2mhz reads -5.22 % at ss_hot's low end (model_residual, .ci/run of 61ce21f), no mend
       reaches 4 % at three sigma, the levelled lag met cell_phase but widened the second range and was not
       kept, and mismatch_envelope stays listed (signoff/pending).
   * - N2
     - A slow gate line at power-up leaves the plates floating while the supply ramps and brings back the
       0.65 V common-mode dip of R3.2.
     - serious
     - The gate line driven hard through reset and the hold, the slow path only for a change to the first range
       after the hold.
     - startup in both ranges with the real driver at the 1 us ramp (every corner) and startup_ramp at 100 us
       (crossings, outside CI); bank_rise_hard and bank_fall on the driver alone; sar_bench's cases of the
       hold, resets and changes during the slow count. Built; the figures are in Design notes, Bank driver
       and the range change under a signal.
   * - N3
     - A tracking check's noise is not kT/C: one trial steps falsely about once in a hundred and dithers.
     - serious
     - A step only after n agreeing checks, the trial noise from .noise.
     - not built (the tracking mode is not built)
   * - N4
     - At 30 minutes the longest job binds: the cal transient holds 70 us of the whole circuit.
     - minor
     - The cal bench's two calibrations as two jobs.
     - Built: the cal bench runs each range's calibration from its own power-up, the two transients at once
       (325 s against 718 s for the bench alone at tt), and the startup records
       end 6 us after their steps. The clean-clone .ci/run of b340ba8 took 2145 s on 8 cores, rows 1467 s and
       faults 591 s, with each bench's summed run time in the README: 5.8 minutes over the aim, open.
   * - N5
     - The supply cap named the filter, and the master is a ninth cell, so a change that adds current to each
       cell adds it twice over to the tracking mode.
     - minor
     - The cap is on the whole circuit: 520 uA with calibration idle and 600 uA with the master and the
       preamplifier biased, both at tt.
     - idle supply_idle_budget and supply_biased supply_biased at tt (own rows). Met: 502 uA idle (.ci/run of
       61ce21f) and 563.7 uA biased (.ci/run of 61ce21f, extracted gm_cell); none of the noise
       attempts was kept, so no cell draws more.
