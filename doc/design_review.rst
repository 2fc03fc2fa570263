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
     - gm_loops phase_error_deg and dc_gain_db at every corner; cal edge_error_pct. Open: phase_error_deg spans -0.152 (ff_cold) to +0.120 (ss_hot), dc_gain_db 59.9 at ss_hot; edge within 0.8 % of 1.0 MHz at every corner (cal, schematic).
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
     - 30 mismatch samples of gm_loops at ff_cold (make mismatch_ff_cold), fed to the model once it exists.
       Open: the run gives gm_us sigma 0.018 uS, but the bench recalibrates Vtune on each sample, so it does not bound the spread; the estimate from the kit's sigma is 0.6 % a cell at one sigma. The model is not built.
   * - DR9
     - A 20 us start-up row in calibration mode cannot pass, and the master and preamplifier enables are never
       shown.
     - serious
     - startup runs in pin mode; the cal bench measures enable_cycles and repeats calibration after a second
       reset.
     - startup settle_us at every corner; cal enable_cycles and recal_code. Met: settle_us 4.1 or less at every corner (startup); enable_cycles 13.7 or less and recal_code equal to code at every corner (cal, schematic).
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
     - Not built: the cell is not drawn yet. Listed in signoff/pending under gm_cell_layout.
