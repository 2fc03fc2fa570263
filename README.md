# Achora

Achora is a self-calibrating third-order Chebyshev Gm-C low-pass filter for the transmit baseband of a
wearable radio, on SKY130. It sits between the I or Q DAC and the upconverter. Its ripple edge (0.5 dB) is
1.0 MHz, set at power-up to within 5 % at any corner, from a 1.62 to 1.98 V supply over 0 to 85 C. A second
range (pin range2) doubles the edge to 2.0 MHz on the same cells and the same calibration. The held code does
not follow temperature, so the edge moves as the die warms or cools after calibration (it falls as the die
warms), and a reset calibrates again.

The transconductor is a pseudo-differential triode cell: an nfet_01v8 pair in triode whose drains are held at
Vtune by cascodes driven from two assistant amplifiers, so that Gm = K·Vtune. A half-size replica pair feeds the
input common mode forward into the loads, and each cell has its own CMFB. Eight cells and cap_mim_m3_1
capacitors make a leapfrog ladder. At power-up a successive-approximation search sets Vtune so that a master
integrator, built from the same cell, integrates a reference step by exactly its own size in one clock period.
The second range switches part of each ladder node's capacitance out: a bank of range_unit cells on each side of
each node (one MIM unit to vss through a bottom-plate switch) is grounded in the first range and left floating
in the second. A bank driver closes the switches slowly on a change to the first range, so that the charge that
open plates rectify from a signal leaves them without a step of the common mode. Calibration sets Gm/C_m and does
not involve the ladder, so the code serves both ranges.

```
                 vtune (one line to all nine cells)
        +--------------------------------------------------+
        |                                                  |
 code -> tune_dac -> dac_buffer --+                        |
   ^                              |                        |
   |                     +--------v--------+      +--------v--------+
  sar (logic) <- comparator <- master       |      |     filter      |
   |   clk, rst_n,       |   gm_cell,       |      | 8 x gm_cell,    |
   |   cal_en, code_in   |   cal_switch, Cm |      | C1, C2, C3,     |
   |   range2            +-----------------+      | range_unit banks|
   |                                              +--------^--------+
   +-> sel, pre, park, windows, strobe                     |  inp,inn -> outp,outn
   +-> bank_on, bank_slow -> bank_driver --------------------+
```

## Blocks

| Block | File | Contents |
|---|---|---|
| gm_cell | cells/gm_cell.spice | triode pair, two assistant amplifiers, lvt cascodes, cascoded PMOS loads, half-size replica (CMFF), CMFB |
| tune_dac | cells/tune_dac.spice | 6-bit res_high_po string graded by 1.020 a code, nfet tree, bit inverters (written by scripts/tune_dac.py) |
| dac_buffer | cells/dac_buffer.spice | two-stage Miller amplifier in unity gain, drives Vtune |
| comparator | cells/comparator.spice | NMOS preamplifier, StrongARM latch, SR latch |
| cal_switch | cells/cal_switch.spice | master's input selector, output chopper, precharge and park switches |
| range_unit | cells/range_unit.spice | one 9.97 um cap_mim_m3_1 unit from a ladder node to a bottom plate that a 2/0.15 nfet_01v8 grounds |
| bias | cells/bias.spice | mirrors of the 10 uA reference, with enables for the master and the preamplifier |
| bank_driver | cells/bank_driver.spice | the banks' gate line: hard pull-down and pull-up, and a slow ramp of a few nA with a fast start for a change to the first range |
| filter | netlist/filter.spice | eight gm_cell instances, the ladder capacitors and 124 range_unit cells in six banks |
| master | netlist/master.spice | one gm_cell, cal_switch and the integrating capacitor |
| achora | netlist/achora.spice | the top without the logic, with the kit buffers that carry the logic's outputs |
| sar | rtl/sar.sv | sequencer, SAR register, pin-mode multiplexer, bank_on with its bank hold, bank_slow |

| Model, bench or flow | File | Contents |
|---|---|---|
| model | achora/model.py | the ladder's transfer from each cell's two-port, split into its transistor and MIM parts, the master's trial, the residuals of the calibrated edge and the output noise |
| model bench | benches/model.py | cell, DAC, master, range_unit and .noise runs at the corner and again with the kit's passives (MIM and resistors) at the corner's far end, then the filter's AC in both ranges at the model's code; with --residuals (bench model_residual), the mismatch runs and the Monte Carlo of both ranges at the corner and at its far end |
| logic testbench | rtl/sar_tb.sv, scripts/sar_bench.py | self-checking bench and reset test in Icarus around a behavioural master and comparator, with the SAR log |
| logic flow | scripts/sar_flow.py, flow/ | the stock OpenROAD flow for sky130hd at 4 MHz, slow and fast Liberty, 5 % derate |

The benches are plain ngspice decks in benches/, except the cal bench, whose script (benches/cal.py) runs the
two calibration transients (one for each range, each from its own power-up, at once) with the logic through d_cosim
and Icarus, then AC decks at the codes read at done with the code entered by pins. The co-simulated logic gives no outputs at an operating point, so the AC deck drives the code
pins straight into the kit buffers, as the pin-mode multiplexer does with cal_en low.

## Results

Every figure below comes from transistors, with gm_cell extracted from its drawn layout in all nine places
(eight ladder cells and the master) and the other blocks, range_unit included, on the schematic. Attenuation,
which the specification states on extracted cells, comes from the same runs. The figures are from `.ci/run`
(`make test`) on a clean clone of commit b340ba8, which ran `signoff run` on signoff/achora.toml and
signoff/gm_cell.toml. The worst corner is named, with the range over the corners that the row covers. The
model's rows come from the model and model_residual benches of the same run, and the logic's rows from its
sar_bench and sar_flow benches. The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) adds the typical figure,
the source and the run of every row, and gives the pins, the operating conditions, the calibration sequence, the
noise estimate and plots of the calibrated response of both ranges, the codes, the THD spectrum and the output
noise density.

| Row | Limit | Worst figure | Range | Corners | Bench |
|---|---|---|---|---|---|
| Ripple-edge error, code by pins (code 30) | within ±5 % | -0.02 % | | tt | pins |
| Ripple-edge error, calibrated | within ±5 % | -1.95 % (tt) | -1.95 to +0.89 % | all five | cal |
| Calibration time | ≤ 120 cycles | 95 cycles | 95 | all five | cal |
| Attenuation at 3 MHz | ≥ 27 dB | 29.8 dB (ss_cold) | 29.8 to 30.9 dB | all five | cal |
| Passband ripple | ≤ 1.0 dB | 0.57 dB (ff_cold) | 0.50 to 0.57 dB | all five | cal |
| Output offset, \|mean\| + 3 sigma, 30 samples | ≤ 25 mV | 16.5 mV (tt) | 15.1 to 16.5 mV | tt, ss_cold | offset |
| THD, 0.4 Vpp, 200 kHz | ≤ -40 dBc (stretch -50) | -56.8 dBc (ss_hot) | -82.2 to -56.8 dBc | all five | cal |
| Supply current, calibration idle, code 30 | ≤ 600 uA | 498 uA (signoff sim idle on 0d86cae; 515 uA in the CI run, whose bench left the logic unreset) | | tt | idle |
| Second range: ripple-edge error of 2.0 MHz, code by pins (code 30) | within ±5 % | +0.19 % | | tt | pins |
| Second range: ripple-edge error, calibrated | within ±5 % | -2.76 % (ss_hot) | -2.76 to +1.71 % | all five | cal |
| Second range: attenuation at 6 MHz | ≥ 27 dB | 29.7 dB (ss_cold) | 29.7 to 31.4 dB | all five | cal |
| Second range: passband ripple | ≤ 1.0 dB | 0.72 dB (ff_cold) | 0.50 to 0.72 dB | all five | cal |
| Second range: THD, 0.4 Vpp, 400 kHz | ≤ -40 dBc | -51.6 dBc (ss_hot) | -80.7 to -51.6 dBc | all five | cal |
| Output noise, 10 kHz to 1 MHz (stretch), .noise estimate | ≤ 150 uVrms | 242 uVrms (ff_cold), unmet | 158 to 242 uVrms | all five | model |
| Model's edge against the transistors' | within ±3 % | +0.44 % (ff_hot) | -0.20 to +0.44 % | all five | model |
| Assistant loop phase margin, both ranges | ≥ 45 deg | 52.8 deg (ss_cold) | 52.8 to 56.0 deg | all five | gm_loops |
| CMFB phase margin, four loops on node 1, both ranges | ≥ 45 deg | 72.1 deg (ff_hot) | 72.1 to 74.0 deg | all five | gm_loops |
| Vtune buffer phase margin | ≥ 45 deg | 77.0 deg (ff_cold) | 77.0 to 79.1 deg | all five | buffer |
| Start-up from a supply ramp, worse of both ranges | ≤ 20 us | 13.3 us (ss_hot) | 13.1 to 13.3 us | all five | startup |
| Logic bench and reset test (263 searches) | 0 failures, 0 unknown outputs | 0 failures, 0 unknown outputs | | once, Icarus | sar_bench |
| Logic slack and routing, 5 % derate | no negative slack, 0 violations | setup +71.54 ns, hold +0.094 ns, 0 violations | | slow and fast Liberty | sar_flow |

The start-up of the second range includes the bank hold: the banks are released 12 us after reset, at the end of
the ramp, and the nodes settle about 0.4 us later. The first range settles within 8 us.

The project's own rows hold the design review's cases:

| Row | Limit | Worst figure | Corners | Bench |
|---|---|---|---|---|
| Master and preamplifier enable | ≤ 16 cycles | 14.1 cycles (ss_cold) | all five | cal |
| Calibrated edge without mismatch, first range | within ±3 % | -1.95 % (tt) | all five | cal |
| Calibrated edge without mismatch, second range | within ±3 % | -2.76 % (ss_hot) | all five | cal |
| Passband gain, code by pins | within ±0.2 dB | -0.007 dB | tt | pins |
| Output common mode against vcm | within ±25 mV | -0.88 mV | tt | pins |
| Assistant loop phase margin, 30 mismatch samples | ≥ 45 deg | 50.8 deg | ff_cold | gm_loops |
| Lag of a cell in place, 1 MHz (first range) and 2 MHz (second) | within ±0.1 deg | -0.595 deg (ff_cold, 2 MHz), +0.168 (ss_hot), unmet | all five | gm_loops |
| DC gain of node 1 | ≥ 60 dB | 59.7 dB (ss_hot), unmet | all five | gm_loops |
| Triode headroom margin | ≥ 0 mV | 44.7 mV (ss_hot) | all five | gm_loops |
| Common-mode ringing after a 100 mV input step, both ranges | ≤ 25 % | 1.4 % (ff_cold) | all five | startup |
| Output common mode through a change from the second range to the first, 0.4 Vpp at 400 kHz, plates charged to +45 mV | within ±50 mV | +19.4 mV (ff_hot) | all five | range_change |
| Bank driver's slow path: one plate under the tone from 90 % to 10 % | ≥ 10 us | 12.4 us (ss_cold) | all five | bank_driver |
| Bank driver's hard edges, falling and rising | ≤ 20 ns | 11.6 ns (ss_cold, rising) | all five | bank_driver |
| Gate line at the end of the slow path, share of the supply | ≥ 0.95 | 0.9999 (ss_hot) | all five | bank_driver |
| Bank switch, w R_on C at 1 MHz | ≤ 0.9 mrad | 0.84 mrad (ss_hot) | all five | range_unit |
| Bank unit off, seen from its node | ≤ 6 fF | 5.06 fF (ss_hot) | all five | range_unit |
| Comparator decision with 0.35 mV | ≤ 125 ns, right sign | 1.16 ns | ss_cold | comparator |
| Calibration switch on-resistance | ≤ 8 kOhm | 6.19 kOhm | ss_cold, ss_hot | switch_ron |
| Precharge residue | ≤ 0.2 mV | 0.0144 mV | ss_cold, ss_hot | switch_ron |
| Master crossing against k = 1 | within ±0.3 % | +0.27 % (tt) | tt, ss_cold, ss_hot | master_trial |
| Calibrated edge predicted by the model, no mismatch | within ±3 % | -1.77 % (ss_hot) | all five | model |
| The same, second range | within ±3 % | -2.78 % (ss_hot) | all five | model |
| Model's edge against the transistors', second range | within ±3 % | +0.73 % (ff_hot) | all five | model |
| Model's calibrated edge, mean of 2000 mismatch draws ± 3 sigma | within ±5 % | -3.69 % (ff_hot) | all five | model_residual |
| The same, second range | within ±5 % | +4.92 % (ss_cold) | all five | model_residual |
| Model's calibrated edge ± 3 sigma with the kit's passives (MIM and resistors) at the corner's far end | within ±5 % | -4.12 % (ff_hot) | all five | model_residual |
| The same, second range | within ±5 % | -5.22 % (ss_hot, the crossing ss_passive_low_hot), unmet | all five | model_residual |
| Supply current, calibration idle, code 30 | ≤ 520 uA | 498 uA (signoff sim idle on 0d86cae; 515 uA in the CI run) | tt | idle |
| Supply current, master and preamplifier biased, comparator not clocked, code 30 | ≤ 600 uA | 564 uA | tt | supply_biased |

The calibrated codes are 29 (tt), 31 (ss_cold), 53 (ss_hot), 13 (ff_cold) and 36 (ff_hot) in both calibrations
(the second runs in the second range), on a tune DAC of 0.083 to 0.29 V at 2.0 % a code. `make mismatch_cal` and
`make crossings`, which CI does not run, are recorded in doc/design_notes.rst. signoff/pending lists what is
open, with reasons.

### CI time

`.ci/run` on that clean clone took 2145 s (35.8 minutes) on 8 cores, with shared/ beside it and an empty HOME:
the Python tests 46 s, signoff/achora.toml's rows (spec) 1467 s and its faults 591 s as signoff reports them,
and signoff/gm_cell.toml under a minute. That is 5.8 minutes over the 30-minute aim. The rows took no longer than
in the run of 61ce21f (1473 s) although range_change and bank_driver are new, because the cal bench's two
calibrations now run as two transients at once and the startup records end 6 us after their steps. The faults
took 285 s more: the planted cm_unit_missing, which reruns the model bench at every corner, took 590 s against
305 s, and the new bank_slow_path_left_out 120 s.

Each bench's run time summed over its run folders of that run (from the first to the last file written in
each folder, every core busy):

| Bench | Runs | Summed (s) | Longest run (s) |
|---|---|---|---|
| cal (each run two transients at once) | 5 | 3410 | 686 |
| model_residual | 5 | 1210 | 284 |
| gm_loops | 35 | 1163 | 39 |
| offset | 60 | 1125 | 26 |
| model | 5 | 872 | 262 |
| startup | 5 | 803 | 166 |
| range_change | 5 | 577 | 127 |
| idle | 1 | 475 | 475 |
| buffer | 5 | 435 | 94 |
| master_trial | 3 | 284 | 97 |
| sar_flow | 1 | 168 | 168 |
| bank_driver | 5 | 130 | 28 |
| switch_ron, supply_biased, pins, comparator, sar_bench, range_unit | 11 | 252 | 72 |
| total | | 10904 | |

## Layout

gm_cell is drawn by scripts/gm_cell_layout.py (gdstk) into build/gds/gm_cell.gds (`make gds`). It is 66.8 by
124.8 um, 8335 um2 (gm_cell.area_um2 of the run above), clean in KLayout's and Magic's DRC and matched by netgen.
The triode pair and the replica share one common-centroid row with dummies at both ends, the assistant input
pairs are interdigitated, and the three PMOS loads form one common-centroid row.

![gm_cell layout](doc/gm_cell_layout.png)

doc/gm_cell_layout.png is written by scripts/gm_cell_plot.py (`make layout_plot`).

The range banks are not drawn yet. Their 124 units of 9.97 um MIM with one 2/0.15 switch each take an estimated
0.016 mm2 (a 11.5 um pitch a slice), which stays an estimate until range_unit has its layout.

## Use

A fresh machine needs the first two commands below, from the project's root.

| Command | What it does |
|---|---|
| `make` | installs missing Python packages, builds the logic's Icarus image and the gm/ID tables, and runs the calibration at tt, printing the code and the edge |
| `make test` | runs the Python tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make datasheet` | writes the datasheet's plots into doc/ from a finished signoff run (build/signoff/achora, or `DATASHEET_RUN=folder`) |
| `make sar_bench` | builds and runs the logic's testbench and reset test in Icarus (build/sar_bench) |
| `make sar_flow` | takes rtl/sar.sv through the stock OpenROAD flow for sky130hd (build/sar_flow, about 2 minutes) |
| `make mismatch_cal` | the cal bench, both ranges, on 8 fixed-seed mismatch samples at ss_hot and ff_cold (outside CI, about 25 minutes on 8 cores) |
| `make crossings` | each block's shortest bench at the six crossings of crossings/achora.toml, both ranges (outside CI) |
| `make plate_charge` | one range_unit open under the 400 kHz tone for 10 ms at the five corners, the plate voltage that the range_change bench starts from (outside CI, about 4 minutes) |
| `make noise_breakdown` | one gm_cell's output noise by device, white and flicker apart, at tt and ff_cold on the schematic (outside CI) |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which CI prints.

signoff/gm_cell.toml (the drawn cell alone, kind analog) ends SIGNOFF PASS. signoff/achora.toml ends SIGNOFF
OPEN: the rows that miss (the lag of a cell in place and the DC gain of node 1, both the design review's own
rows, each after three recorded attempts or more, and the model's three-sigma edge of the second range at
ss_hot's far end of the passives, after three recorded mends) stand in signoff/pending, beside the stretch row
on output noise, with its breakdown by device and three attempts, two design faults not mended yet (a range
change after long use in the second range, and the model's code at two corners), the mismatch samples'
envelope and two cases of the crossings. Five planted faults (three in circuits, one in the layout and one in
the logic) are each caught by their row.
