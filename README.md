# Achora

Achora is a self-calibrating third-order Chebyshev Gm-C low-pass filter for the transmit baseband of a
wearable radio, on SKY130. It sits between the I or Q DAC and the upconverter. Its ripple edge (0.5 dB) is
1.0 MHz, set at power-up to within 5 % at any corner, from a 1.62 to 1.98 V supply over 0 to 85 C.

The transconductor is a pseudo-differential triode cell: an nfet_01v8 pair in triode whose drains are held at
Vtune by cascodes driven from two assistant amplifiers, so that Gm = K·Vtune. A half-size replica pair feeds the
input common mode forward into the loads, and each cell has its own CMFB. Eight cells and cap_mim_m3_1
capacitors make a leapfrog ladder. At power-up a successive-approximation search sets Vtune so that a master
integrator, built from the same cell, integrates a reference step by exactly its own size in one clock period.

```
                 vtune (one line to all nine cells)
        +--------------------------------------------------+
        |                                                  |
 code -> tune_dac -> dac_buffer --+                        |
   ^                              |                        |
   |                     +--------v--------+      +--------v--------+
  sar (logic) <- comparator <- master       |      |     filter      |
   |   clk, rst_n,       |   gm_cell,       |      | 8 x gm_cell,    |
   |   cal_en, code_in   |   cal_switch, Cm |      | C1, C2, C3      |
   |                     +-----------------+      +-----------------+
   +-> sel, pre, park, windows, strobe               inp,inn -> outp,outn
```

## Blocks

| Block | File | Contents |
|---|---|---|
| gm_cell | cells/gm_cell.spice | triode pair, two assistant amplifiers, lvt cascodes, cascoded PMOS loads, half-size replica (CMFF), CMFB |
| tune_dac | cells/tune_dac.spice | 6-bit res_high_po string graded by 1.020 a code, nfet tree, bit inverters (written by scripts/tune_dac.py) |
| dac_buffer | cells/dac_buffer.spice | two-stage Miller amplifier in unity gain, drives Vtune |
| comparator | cells/comparator.spice | NMOS preamplifier, StrongARM latch, SR latch |
| cal_switch | cells/cal_switch.spice | master's input selector, output chopper, precharge and park switches |
| bias | cells/bias.spice | mirrors of the 10 uA reference, with enables for the master and the preamplifier |
| filter | netlist/filter.spice | eight gm_cell instances and the ladder capacitors |
| master | netlist/master.spice | one gm_cell, cal_switch and the integrating capacitor |
| achora | netlist/achora.spice | the top without the logic, with the kit buffers that carry the logic's outputs |
| sar | rtl/sar.sv | sequencer, SAR register, pin-mode multiplexer |

The benches are plain ngspice decks in benches/, except the cal bench, whose script (benches/cal.py) runs the
calibration transient with the logic through d_cosim and Icarus, then an AC deck at the code read at done with the
code entered by pins. The co-simulated logic gives no outputs at an operating point, so the AC deck drives the code
pins straight into the kit buffers, as the pin-mode multiplexer does with cal_en low.

## Results

Every figure below comes from the schematic (no layout is drawn yet), from `signoff sim signoff/achora.toml
BENCH --corner CORNER` runs of 2026-12-23 on the sources as committed with this table. The worst corner is named,
with the range over the corners that the row covers. A full `signoff run` on a clean clone (`make test`) gave the same
figures.

| Row | Limit | Worst figure | Range | Corners | Bench |
|---|---|---|---|---|---|
| Ripple-edge error, code by pins | within ±5 % | +0.79 % | | tt | pins |
| Ripple-edge error, calibrated | within ±5 % | +1.47 % (ss_cold) | -0.45 to +1.47 % | all five | cal |
| Calibration time | ≤ 120 cycles | 95 cycles | 95 | all five | cal |
| Attenuation at 3 MHz | ≥ 27 dB | 29.8 dB (ss_cold) | 29.8 to 30.5 dB | all five | cal |
| Passband ripple | ≤ 1.0 dB | 0.54 dB (ff_cold) | 0.50 to 0.54 dB | all five | cal |
| Output offset, \|mean\| + 3 sigma, 30 samples | ≤ 25 mV | 20.2 mV (tt) | 17.9 to 20.2 mV | tt, ss_cold | offset |
| THD, 0.4 Vpp, 200 kHz | ≤ -40 dBc (stretch -50) | -57.0 dBc (ss_hot) | -75.6 to -57.0 dBc | all five | cal |
| Supply current, calibration idle | ≤ 600 uA | 501 uA | | tt | idle |
| Output noise, 10 kHz to 1 MHz (stretch) | ≤ 150 uVrms | not built (model) | | | model |
| Model against transistors | within ±3 % | not built (model) | | | model |
| Assistant loop phase margin | ≥ 45 deg | 47.2 deg (ff_cold) | 47.2 to 55.4 deg | all five | gm_loops |
| CMFB phase margin, four loops on node 1 | ≥ 45 deg | 62.9 deg (ff_hot) | 62.9 to 66.9 deg | all five | gm_loops |
| Vtune buffer phase margin | ≥ 45 deg | 77.7 deg (ff_cold) | 77.7 to 79.6 deg | all five | buffer |
| Start-up from a supply ramp | ≤ 20 us | 4.1 us (ss_cold) | 3.1 to 4.1 us | all five | startup |
| Logic bench, reset test, slack, routing | 0 failures, 0 unknowns, no negative slack, 0 violations | not built | | | sar_bench, sar_flow |

The project's own rows hold the design review's cases:

| Row | Limit | Worst figure | Corners | Bench |
|---|---|---|---|---|
| Master and preamplifier enable | ≤ 16 cycles | 13.7 cycles (ss_cold) | all five | cal |
| Passband gain, code by pins | within ±0.2 dB | -0.004 dB | tt | pins |
| Output common mode against vcm | within ±25 mV | +0.56 mV | tt | pins |
| Lag of a cell in place, 1 MHz | within ±0.1 deg | -0.152 deg (ff_cold), unmet | all five | gm_loops |
| DC gain of node 1 | ≥ 60 dB | 59.9 dB (ss_hot), unmet | all five | gm_loops |
| Triode headroom margin | ≥ 0 mV | 45 mV (ss_hot) | all five | gm_loops |
| Common-mode ringing after a 100 mV input step | ≤ 25 % | 3.8 % (ff_cold) | all five | startup |
| Comparator decision with 0.35 mV | ≤ 125 ns, right sign | 1.16 ns | ss_cold | comparator |
| Calibration switch on-resistance | ≤ 8 kOhm | 6.19 kOhm | ss_cold, ss_hot | switch_ron |
| Precharge residue | ≤ 0.2 mV | 0.015 mV | ss_cold, ss_hot | switch_ron |
| Master crossing against k = 1 | within ±0.3 % | -0.18 % (ss_hot) | tt, ss_cold, ss_hot | master_trial |

The calibrated codes are 28 (tt), 29 (ss_cold), 55 (ss_hot), 9 (ff_cold) and 35 (ff_hot). signoff/pending lists what
is open, with reasons.

## Use

A fresh machine needs the two commands below, from the project's root.

| Command | What it does |
|---|---|
| `make` | installs missing Python packages, builds the logic's Icarus image and the gm/ID tables, and runs the calibration at tt, printing the code and the edge |
| `make test` | runs the Python tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which CI prints.

The verdict today is SIGNOFF OPEN. The rows that miss (the lag of a cell in place and the DC gain of node 1,
both the design review's own rows) and the parts that are not built yet (the model, the logic's bench and flow,
the drawn gm_cell, three planted faults, the datasheet and the 2 MHz range) stand in signoff/pending.
