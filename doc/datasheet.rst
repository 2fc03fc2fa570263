Achora datasheet
================

Achora is a self-calibrating third-order Chebyshev Gm-C low-pass filter on SKY130 for the transmit baseband of
a wearable radio, placed between the I or Q DAC and the upconverter. Its 0.5 dB ripple edge is 1.0 MHz, set at
power-up to within 5 % at every corner of a 1.62 to 1.98 V supply over 0 to 85 C. A second range, selected by
the range2 pin, moves the edge to 2.0 MHz on the same cells and with the same calibration.

The filter is a doubly terminated ladder in leapfrog form, built from eight identical transconductors (gm_cell)
and cap_mim_m3_1 capacitors. Each gm_cell is a pseudo-differential nfet_01v8 pair in triode whose drains are
held at Vtune by lvt cascodes driven from two assistant amplifiers, so its transconductance is Gm = K·Vtune. A
half-size replica of the pair feeds the input common mode forward into the PMOS loads, and every cell has its
own CMFB.

At power-up a successive-approximation search sets Vtune. A 6-bit res_high_po string DAC (tune_dac) and a
two-stage Miller buffer (dac_buffer) drive the Vtune line of all nine cells. A master integrator, built from a
ninth gm_cell, integrates a reference step for one clock period, and a StrongARM comparator with a preamplifier
reads the result. The search ends on the code at which the master integrates the step by its own size, and the
filter inherits Gm/C from the master through the shared Vtune line and matched capacitors.

The second range halves each ladder node's differential capacitance. Every node carries a bank of range_unit
cells on each side, each one MIM unit from the node to a bottom plate that a switch ties to vss. The logic's
bank_on output closes the switches in the first range and opens them in the second, where the plates float.
Calibration sets Gm/C of the master and does not involve the ladder, so one code serves both ranges, and
range2 may change while the filter runs.

Block diagram
-------------

::

                    vtune (one line to all nine cells)
           +--------------------------------------------------+
           |                                                  |
    code -> tune_dac -> dac_buffer --+                        |
      ^                              |                        |
      |                     +--------v--------+      +--------v--------+
     sar (logic) <- comparator <- master       |      |     filter      |
      |   clk, rst_n,       |   gm_cell,       |      | 8 x gm_cell,    |
      |   cal_en, code_in,  |   cal_switch, Cm |      | C1, C2, C3,     |
      |   range2            +-----------------+      | range_unit banks|
      |                                              +--------^--------+
      +-> sel, pre, park, windows, strobe                     |  inp,inn -> outp,outn
      +-> bank_on ---------------------------------------------+

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Contents
   * - gm_cell
     - triode pair, two assistant amplifiers, lvt cascodes, cascoded PMOS loads, half-size replica (CMFF), CMFB
   * - filter
     - eight gm_cell instances, the floating ladder capacitors, the units to vss on every node and 124
       range_unit cells in six banks, every unit a 9.97 um cap_mim_m3_1
   * - range_unit
     - one 9.97 um cap_mim_m3_1 unit from a ladder node to a bottom plate that a 2/0.15 um nfet_01v8 ties to
       vss while bank_on is high
   * - master
     - one gm_cell, the calibration switches (cal_switch) and the integrating capacitor of 21 units of 10 um
   * - tune_dac
     - 6-bit res_high_po string graded by 2.0 % a code, from 0.083 V (code 0) to 0.29 V (code 63)
   * - dac_buffer
     - two-stage Miller amplifier in unity gain, drives Vtune
   * - comparator
     - NMOS preamplifier, StrongARM latch, SR latch
   * - bias
     - mirrors of the 10 uA reference, with enables for the master and the preamplifier
   * - bank_driver
     - drives the gate line of the bank switches: hard both ways, or a slow ramp of a few nA for a change to
       the first range
   * - sar
     - sequencer, SAR register, pin-mode multiplexer, bank_on with its bank hold and bank_slow (SystemVerilog)

Each ladder node is built from F floating units between its two sides, G units from each side to vss and a
bank of N range_unit cells on each side. The capacitance of a node is given below in units of differential
capacitance. In the second range each open range_unit leaves only its plate's and its switch junction's
capacitance in series, 4.55 to 5.06 fF (range_unit bench at the five corners, schematic, `.ci/run` of
5b71e79), which adds to the figures in the last column.

.. list-table::
   :header-rows: 1

   * - Node
     - F
     - G a side
     - N a side
     - First range (units)
     - Second range (units)
   * - 1
     - 5
     - 5
     - 26
     - 20.5
     - 7.5
   * - 2
     - 3
     - 6
     - 15
     - 13.5
     - 6.0
   * - 3
     - 5
     - 6
     - 21
     - 18.5
     - 8.0

The banks hold 124 units, about 25 pF of MIM. Each switch has an on-resistance of 297 to 574 Ohm, so w R_on C
of its unit at 1 MHz is 0.33 to 0.84 mrad against 0.9 mrad (same run). The switches are static, so the banks
draw no supply current.

Pins
----

The pins of the IP are listed below. Logic levels are CMOS at vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 12 44 30

   * - Pin
     - Direction
     - Description
     - Level
   * - vdd
     - supply
     - analog and logic supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
     - 0 V
   * - inp, inn
     - input
     - differential signal from the DAC
     - common mode vcm, 0.4 Vpp differential nominal
   * - outp, outn
     - output
     - differential signal to the upconverter
     - common mode vcm, load 0.5 pF to vss a side
   * - vcm
     - reference
     - common-mode reference of the filter and the master
     - 1.00 V
   * - vrefh
     - reference
     - top of the tune DAC string
     - 0.29 V
   * - vstepp, vstepn
     - reference
     - calibration step, 0.2 V differential
     - 1.10 V and 0.90 V
   * - iref
     - reference
     - bias reference current, into a diode-connected nfet_01v8 to vss
     - 10 uA into the pin
   * - clk
     - input
     - calibration clock
     - 4 MHz, 45 to 55 % duty
   * - rst_n
     - input
     - reset, active low, calibration and the bank hold start at its release; must be held low through the
       supply ramp
     - CMOS
   * - cal_en
     - input
     - high to calibrate after each reset release, low for pin mode with the code from code_in
     - CMOS
   * - code_in[5:0]
     - input
     - tune code in pin mode
     - CMOS
   * - range2
     - input
     - range select, low for the 1.0 MHz edge and high for the 2.0 MHz edge; static in use, may change at any
       time, and calibration does not depend on it. After a change to the first range, its response is valid
       once bank_slow has ended, 2048 cycles (512 us) after the change; until then its gain and distortion can
       miss their figures.
     - CMOS
   * - code[5:0]
     - output
     - tune code: the SAR register in calibration mode, code_in in pin mode
     - CMOS
   * - done
     - output
     - high once calibration has finished, low in pin mode
     - CMOS

The analog top (netlist/achora.spice) carries the pins above except the logic's, and the interface below to
the sar logic. Each logic output reaches the analog blocks through a sky130_fd_sc_hd__buf_2, and the comparator's
decision reaches the logic through its SR latch.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Net
     - Driven by
     - Function
   * - b5 to b0
     - sar
     - code[5:0] into tune_dac
   * - en_cal
     - sar
     - enables the master's bias and the preamplifier's bias while calibrating
   * - sel_pos, sel_neg
     - sar
     - master inputs at +0.2 V or -0.2 V differential, at vcm when both are low
   * - pre
     - sar
     - precharges the integrating capacitor to -0.2 V differential
   * - park
     - sar
     - parks the master's outputs at vstepp and vstepn
   * - win_s, win_c
     - sar
     - first half-window (outputs straight) and second half-window (outputs crossed)
   * - strobe
     - sar
     - clocks the StrongARM
   * - bank_on
     - sar
     - to bank_driver, which drives the gates of the 124 bank switches (about 0.6 pF with their wiring), high
       to ground the banks (first range); see Bank hold and range changes
   * - bank_slow
     - sar
     - to bank_driver, high to close the switches on the slow path when bank_on rises; see Bank hold and range
       changes
   * - comp
     - comparator
     - high when the master's Gm is too high for the trial code

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - As simulated
   * - Supply vdd
     - 1.62 to 1.98 V
     - 1.62, 1.8 and 1.98 V
   * - Temperature
     - 0 to 85 C
     - 0, 27 and 85 C
   * - Clock clk
     - 4 MHz, 45 to 55 % duty
     - 4 MHz, 50 % duty, 1 ns edges, 50 Ohm
   * - vcm, vstepp, vstepn, vrefh
     - 1.00, 1.10, 0.90, 0.29 V
     - each through 1 kOhm and 1 pF
   * - iref
     - 10 uA
     - through 1 kOhm and 1 pF
   * - Signal source
     - 0.4 Vpp differential at vcm
     - 1 kOhm a side
   * - Load
     - 0.5 pF to vss a side
     - 0.5 pF a side
   * - Logic inputs
     - CMOS at vdd
     - 50 Ohm, 1 ns edges
   * - Reset at power-up
     - rst_n low until the supply ramp has ended
     - released at the end of a 1 us ramp (startup bench)

rst_n must be held low through the supply ramp. The bank hold counts from its release, so a release before
the ramp ends can open the banks while the ladder's common mode is still settling, and a later change to the
first range then moves the common mode (Design review, Review of the built second range, R4.6).

The clock has been simulated at 50 % duty only. The two half-windows of a trial are a high phase and the next
low phase, which add to one clock period at any duty, but the 45 % and 55 % ends have not been run.

The corners of the signoff run are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold
     - ff
     - 1.98
     - 0
     - low
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low

Electrical characteristics
--------------------------

Every figure in this section comes from one run, `.ci/run` on a clean clone of commit 5b71e79, the built design
with both ranges, unless its text names another. The run took 1644 s on 8 cores. Its 93 Python tests passed. The
achora configuration ended SIGNOFF OPEN, with 46 of its 48 specification items met and all four planted faults
caught. The two items that are not met are the design review's rows for the lag of a cell in place and the DC
gain of node 1 (see Design review rows). The gm_cell configuration ended SIGNOFF PASS.

Every figure is from transistors unless its source says model. In the achora configuration gm_cell is extracted
from its drawn layout in all nine places (eight ladder cells and the master), and every other block, range_unit
included, is simulated from its schematic. The source column reads as follows:

* *layout and schematic*: transistors, gm_cell extracted in every place where the bench uses it, the other
  blocks on the schematic. The signoff table labels these rows "met on the schematic", because every block
  other than gm_cell is simulated from its netlist.
* *layout*: transistors, node 1 of the ladder with the extracted gm_cell, its capacitors and its range_unit
  banks (on the schematic).
* *schematic*: transistors, schematic only.
* *model*: the Python model of the filter's errors and noise.

Typical is the figure at tt. Worst is the figure nearest its limit over the corners that the row covers.

Specification rows
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 27 13 11 11 11 14 13

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Corner of worst
     - Source
     - Run, bench
   * - Ripple-edge error of 1.0 MHz, code 30 by pins
     - within ±5 %
     - -0.02 %
     - -0.02 %
     - tt (only)
     - layout and schematic
     - 5b71e79, pins
   * - Ripple-edge error of 1.0 MHz after calibration
     - within ±5 %
     - -1.95 %
     - -1.95 %
     - tt (+0.89 % at ss_cold)
     - layout and schematic
     - 5b71e79, cal
   * - Calibration time, reset release to done
     - ≤ 120 cycles
     - 95 cycles
     - 95 cycles
     - every corner
     - layout and schematic
     - 5b71e79, cal
   * - Attenuation at 3.0 MHz, calibrated code
     - ≥ 27 dB
     - 30.75 dB
     - 29.82 dB
     - ss_cold
     - layout and schematic
     - 5b71e79, cal
   * - Passband ripple, calibrated code
     - ≤ 1.0 dB
     - 0.523 dB
     - 0.569 dB
     - ff_cold
     - layout and schematic
     - 5b71e79, cal
   * - Differential output offset, untrimmed, \|mean\| + 3 sigma of 30 samples
     - ≤ 25 mV
     - 15.7 mV
     - 15.7 mV
     - tt (13.9 mV at ss_cold)
     - layout and schematic
     - 5b71e79, offset
   * - THD, 0.4 Vpp differential, 200 kHz, calibrated code
     - ≤ -40 dBc
     - -70.0 dBc
     - -56.8 dBc
     - ss_hot
     - layout and schematic
     - 5b71e79, cal
   * - THD, as above (stretch)
     - ≤ -50 dBc
     - -70.0 dBc
     - -56.8 dBc
     - ss_hot
     - layout and schematic
     - 5b71e79, cal
   * - Supply current, filter running, calibration idle, code 30 by pins
     - ≤ 600 uA
     - 502.1 uA
     - 502.1 uA
     - tt (only)
     - layout and schematic
     - 5b71e79, idle
   * - Supply current, master and preamplifier biased, comparator not clocked, code 30 by pins
     - ≤ 600 uA (project's own)
     - 563.7 uA
     - 563.7 uA
     - tt (only)
     - layout and schematic
     - 61ce21f, supply_biased
   * - **Output noise, 10 kHz to 1 MHz, .noise estimate (stretch, unmet)**
     - ≤ 150 uVrms
     - 195 uVrms
     - 242 uVrms
     - ff_cold (158 at ss_hot)
     - model, from cell runs on the layout and schematic
     - 5b71e79, model
   * - Model's ripple edge against the transistors' at the same code
     - within ±3 %
     - -0.01 %
     - +0.44 %
     - ff_hot (-0.20 % at ss_cold)
     - model against layout and schematic
     - 5b71e79, model
   * - Ripple-edge error of 2.0 MHz in the second range, code 30 by pins
     - within ±5 %
     - +0.19 %
     - +0.19 %
     - tt (only)
     - layout and schematic
     - 5b71e79, pins
   * - Ripple-edge error of 2.0 MHz in the second range after calibration
     - within ±5 %
     - -1.79 %
     - -2.76 %
     - ss_hot (+1.71 % at ss_cold)
     - layout and schematic
     - 5b71e79, cal
   * - Attenuation at 6.0 MHz in the second range, calibrated code
     - ≥ 27 dB
     - 30.98 dB
     - 29.71 dB
     - ss_cold
     - layout and schematic
     - 5b71e79, cal
   * - Passband ripple in the second range, calibrated code
     - ≤ 1.0 dB
     - 0.637 dB
     - 0.715 dB
     - ff_cold
     - layout and schematic
     - 5b71e79, cal
   * - THD, 0.4 Vpp differential, 400 kHz, second range, calibrated code
     - ≤ -40 dBc
     - -69.3 dBc
     - -51.6 dBc
     - ss_hot
     - layout and schematic
     - 5b71e79, cal
   * - Phase margin of the assistant-amplifier loops, worse of the two ranges
     - ≥ 45 deg
     - 53.81 deg
     - 52.75 deg
     - ss_cold (second range)
     - layout
     - 5b71e79, gm_loops
   * - Phase margin of the CMFB on node 1, worse of the two ranges
     - ≥ 45 deg
     - 72.80 deg
     - 72.11 deg
     - ff_hot (second range)
     - layout
     - 5b71e79, gm_loops
   * - Phase margin of the Vtune buffer with its load
     - ≥ 45 deg
     - 78.45 deg
     - 76.95 deg
     - ff_cold
     - layout and schematic
     - 5b71e79, buffer
   * - Start-up from a 1 us supply ramp, every node at its operating point, worse of the two ranges
     - ≤ 20 us
     - 13.12 us
     - 13.53 us
     - ff_hot (second range)
     - layout and schematic
     - 5b71e79, startup
   * - Logic's self-checking bench failures
     - 0
     - 0
     - 0
     - once, no analog corner
     - RTL in Icarus
     - 5b71e79, sar_bench
   * - Logic outputs unknown after reset in Icarus
     - 0
     - 0
     - 0
     - once, no analog corner
     - RTL in Icarus
     - 5b71e79, sar_bench
   * - Setup slack, slow corner, 5 % derate
     - ≥ 0 ns
     - +72.04 ns
     - +72.04 ns
     - ss_100C_1v60 Liberty
     - routed layout of the stock flow
     - 5b71e79, sar_flow
   * - Hold slack, fast corner, 5 % derate
     - ≥ 0 ns
     - +0.107 ns
     - +0.107 ns
     - ff_n40C_1v95 Liberty
     - routed layout of the stock flow
     - 5b71e79, sar_flow
   * - Violations after detailed routing
     - 0
     - 0
     - 0
     - final layout
     - routed layout of the stock flow
     - 5b71e79, sar_flow

The gm_loops bench builds node 1 in both ranges and reports the worse figure. In the first range alone the
assistant-loop margins are 54.34 to 57.49 deg and the CMFB margins 81.06 to 83.04 deg, so the second range sets
both rows. The startup bench powers up once in each range. The first range settles 4.78 us (ff_cold) to 7.94 us
(ss_hot) after the start of the ramp, and the second range, which waits for the bank hold, sets the row (see
Bank hold and range changes). The output noise is estimated for the first range only, and the run gives no
noise figure for the second range.

Design review rows
~~~~~~~~~~~~~~~~~~

These rows are the project's own and hold the cases of the design review (Design review, every table). Two of
them are unmet.

.. list-table::
   :header-rows: 1
   :widths: 27 13 11 11 11 14 13

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Corner of worst
     - Source
     - Run, bench
   * - Master and preamplifier enabled, from reset release
     - ≤ 16 cycles
     - 12.22 cycles
     - 14.10 cycles
     - ss_cold, ss_hot
     - layout and schematic
     - 5b71e79, cal
   * - Passband gain at 10 kHz, code 30 by pins
     - within ±0.2 dB
     - -0.007 dB
     - -0.007 dB
     - tt (only)
     - layout and schematic
     - 5b71e79, pins
   * - Output common mode against vcm, code 30 by pins
     - within ±25 mV
     - -0.88 mV
     - -0.88 mV
     - tt (only)
     - layout and schematic
     - 5b71e79, pins
   * - Assistant-loop phase margin, every one of 30 mismatch samples
     - ≥ 45 deg
     - not run at tt
     - 50.76 deg
     - ff_cold, sample 2
     - layout
     - 5b71e79, gm_loops
   * - **Lag of a cell in place on node 1, at 1 MHz in the first range and 2 MHz in the second (unmet)**
     - within ±0.1 deg
     - -0.404 deg
     - -0.595 deg
     - ff_cold, second range (outside at every corner)
     - layout
     - 5b71e79, gm_loops
   * - **DC gain of node 1 as built (unmet)**
     - ≥ 60 dB
     - 65.66 dB
     - 59.70 dB
     - ss_hot
     - layout
     - 5b71e79, gm_loops
   * - Triode headroom margin at the 0.9 V input trough
     - ≥ 0 mV
     - 97.4 mV
     - 44.7 mV
     - ss_hot
     - layout
     - 5b71e79, gm_loops
   * - Common-mode ringing after a 100 mV input step, worse of the two ranges
     - ≤ 25 %
     - 0.24 %
     - 1.41 %
     - ff_cold (second range)
     - layout and schematic
     - 5b71e79, startup
   * - Output common mode through a change from the second range to the first, after a power-up in the
       second range
     - within ±50 mV
     - +1.4 mV
     - +20.9 mV
     - ff_hot (-11.3 mV at ss_cold)
     - layout and schematic
     - 5b71e79, startup
   * - w R_on C of one range_unit at 1 MHz
     - ≤ 0.9 mrad
     - 0.50 mrad
     - 0.84 mrad
     - ss_hot
     - schematic
     - 5b71e79, range_unit
   * - Capacitance of one open range_unit
     - ≤ 6 fF
     - 4.72 fF
     - 5.06 fF
     - ss_hot
     - schematic
     - 5b71e79, range_unit
   * - Comparator decision with 0.35 mV, both signs
     - ≤ 125 ns, right sign
     - not run at tt
     - 1.16 ns, right sign
     - ss_cold (only)
     - schematic
     - 5b71e79, comparator
   * - Calibration switch on-resistance, 0.7 to 1.1 V
     - ≤ 8 kOhm
     - not run at tt
     - 6.19 kOhm
     - ss_cold (3.27 at ss_hot)
     - layout and schematic
     - 5b71e79, switch_ron
   * - Capacitor error after a 500 ns precharge
     - ≤ 0.2 mV
     - not run at tt
     - 0.0144 mV
     - ss_cold (0.0134 at ss_hot)
     - layout and schematic
     - 5b71e79, switch_ron
   * - Master trial crossing against k = 1
     - within ±0.3 %
     - +0.272 %
     - +0.272 %
     - tt (+0.181 % at ss_cold, -0.124 % at ss_hot)
     - layout and schematic
     - 5b71e79, master_trial
   * - Master trial sign at codes 0 and 63
     - too low at 0, too high at 63
     - right
     - right
     - tt, ss_cold, ss_hot
     - layout and schematic
     - 5b71e79, master_trial
   * - Calibrated edge of the first range without mismatch
     - within ±3 %
     - -1.95 %
     - -1.95 %
     - tt (+0.89 % at ss_cold)
     - layout and schematic
     - 5b71e79, cal
   * - Calibrated edge of the second range without mismatch
     - within ±3 %
     - -1.79 %
     - -2.76 %
     - ss_hot (+1.71 % at ss_cold)
     - layout and schematic
     - 5b71e79, cal
   * - Calibrated edge predicted by the model, no mismatch
     - within ±3 %
     - -0.03 %
     - -1.77 %
     - ss_hot (+0.69 % at ss_cold)
     - model, from cell runs on the layout and schematic
     - 5b71e79, model
   * - Calibrated edge of the second range predicted by the model, no mismatch
     - within ±3 %
     - +0.36 %
     - -2.78 %
     - ss_hot (+1.67 % at ss_cold)
     - model, from cell runs on the layout and schematic
     - 5b71e79, model
   * - Model's ripple edge against the transistors' in the second range, at the model's code
     - within ±3 %
     - +0.17 %
     - +0.73 %
     - ff_hot (-0.04 % at ss_cold)
     - model against layout and schematic
     - 5b71e79, model
   * - Calibrated edge predicted by the model, mean of 2000 mismatch draws ± three sigma, each draw rounding to
       its own code
     - within ±5 %
     - -3.07 %
     - -3.69 %
     - ff_hot (+3.47 % at ss_cold)
     - model, from cell runs on the layout and schematic
     - 5b71e79, model_residual
   * - As above, second range
     - within ±5 %
     - -3.01 %
     - +4.92 %
     - ss_cold (-4.80 % at ss_hot)
     - model, from cell runs on the layout and schematic
     - 5b71e79, model_residual

The lag of a cell in place and the DC gain of node 1 are the design review's own rows, not rows of the
specification. The lag follows the triode pair's gate-drain capacitance, which moves with Vtune while the
cancelling capacitor is fixed. In the first range (1 MHz) it reads -0.200 deg at ff_cold and +0.168 deg at
ss_hot, and -0.084 to -0.014 deg at the other corners. In the second range (2 MHz) it reads -0.595 deg at
ff_cold and is outside the limit at every corner but ss_hot (+0.068 deg). The DC gain is the same in both
ranges. Wider loads, which would add DC gain, slowed the common-mode feed-forward until the ladder's common mode
oscillated (Design notes, Common-mode feed-forward slowed by the loads). Both rows stay open. The calibrated
edge, which they move, stays within -1.95 to +0.89 % in the first range and -2.76 to +1.71 % in the second at
every corner. The rows of the calibrated edge without mismatch ask for ±3 % in each range, so that mismatch has
the rest of 5 %.

The common-mode ringing row is set by the second range at every corner. In the first range it reads 0.009 to
0.34 %.

Calibrated figures by corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cal bench runs two transients at once with the logic in Icarus through d_cosim, one for each range, each
from its own power-up, then AC decks at the calibrated codes entered by pins. Their timeline is:

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Time
     - First range
     - Second range
   * - 0 to 1 us
     - rst_n low, range2 low
     - rst_n low, range2 high
   * - 1 us
     - rst_n is released and the calibration runs
     - rst_n is released, the calibration runs and the banks open after the bank hold
   * - 25 us
     - 0.4 Vpp differential tone at 200 kHz, THD read from 30 to 35 us
     - 0.4 Vpp differential tone at 400 kHz, THD read from 29 to 34 us
   * - after the transients
     - AC at the code of done, entered by pins
     - AC of the second range at the code of its own done, entered by pins

The bench also checks from each transient that the banks are closed (bank_on high, bank_slow low) from done to
the end of the first range's record and open (bank_on low, bank_slow high) through the second range's, and
that done comes before the tone. The tables below come from the run named with them, which still ran both
calibrations in one transient, the second after a reset pulse with range2 high; at tt the split bench gives the
same figures (THD at 400 kHz within 0.002 dB). The figures below are the ones that the cal bench printed (layout and
schematic, `.ci/run` of 5b71e79). The first table is the first range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code at done
     - Edge error (%)
     - Ripple (dB)
     - Attenuation at 3 MHz (dB)
     - THD at 200 kHz (dBc)
     - Enable (cycles)
   * - tt
     - 29
     - -1.95
     - 0.523
     - 30.75
     - -70.0
     - 12.22
   * - ss_cold
     - 31
     - +0.89
     - 0.500
     - 29.82
     - -60.8
     - 14.10
   * - ss_hot
     - 53
     - -1.68
     - 0.510
     - 30.14
     - -56.8
     - 14.10
   * - ff_cold
     - 13
     - -1.66
     - 0.569
     - 30.92
     - -68.9
     - 10.34
   * - ff_hot
     - 36
     - -1.43
     - 0.525
     - 30.66
     - -82.2
     - 9.78

The second calibration, in the second range, ended on the same code as the first at every corner. The second
range's figures are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code of the second calibration
     - Edge error (%)
     - Ripple (dB)
     - Attenuation at 6 MHz (dB)
     - THD at 400 kHz (dBc)
   * - tt
     - 29
     - -1.79
     - 0.637
     - 30.98
     - -69.3
   * - ss_cold
     - 31
     - +1.71
     - 0.578
     - 29.71
     - -58.5
   * - ss_hot
     - 53
     - -2.76
     - 0.500
     - 30.53
     - -51.6
   * - ff_cold
     - 13
     - -2.51
     - 0.715
     - 31.03
     - -68.4
   * - ff_hot
     - 36
     - -2.60
     - 0.642
     - 31.41
     - -80.7

.. figure:: datasheet_response.png
   :width: 100 %

   Calibrated response of the first range at every corner, relative to the gain at 10 kHz, with the edge that
   each corner's bench printed marked on the -0.5 dB line. The grey band is 1 MHz ±5 %. Cal bench, `.ci/run` of
   5b71e79, layout and schematic.

.. figure:: datasheet_response_2mhz.png
   :width: 100 %

   Calibrated response of the second range at every corner, at the code of the second calibration, drawn as
   above. The grey band is 2 MHz ±5 %. Cal bench, `.ci/run` of 5b71e79, layout and schematic.

.. figure:: datasheet_code.png
   :width: 100 %

   Code at done at every corner, in the first calibration (first range) and in the second calibration (second
   range). Cal bench, `.ci/run` of 5b71e79, layout and schematic.

.. figure:: datasheet_thd.png
   :width: 100 %

   Spectrum of the differential output at ss_hot, the corner of the highest THD in the first range, from a
   coherent FFT of the record from 30 to 35 us resampled at 40 MS/s. THD takes harmonics 2 to 9. Cal bench,
   `.ci/run` of 5b71e79, layout and schematic. The 400 kHz tone of the second range is not plotted.

Calibration
-----------

With cal_en high, the sar logic counts rising clock edges from the release of rst_n. The first 16 cycles let
the master's bias and the preamplifier start. The search then decides code[5] down to code[0] in 13 cycles a
bit and raises done at the 95th rising edge after release, within 95 clock periods (23.75 us at 4 MHz). The
specification allows 120 cycles. The cal bench measured 95 cycles at every corner. The sequence does not
depend on range2, so the code serves either range.

Each bit takes the steps below, counted from its first cycle (step 0). One trial measures k = Gm·T/(2·C_m),
and the capacitor ends at (k - 1)·0.2 V.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Step
     - Action
   * - 0
     - The trial bit is set at the rising edge and the tune DAC moves to the trial code.
   * - 0 to 7
     - Vtune settles for 8 cycles. The master's inputs sit at vcm and its outputs are parked.
   * - 6 to 8
     - pre is asserted from the falling edge in step 6 to the falling edge in step 8, which forces the
       integrating capacitor to -0.2 V differential.
   * - 8 and 9
     - sel_pos puts +0.2 V on the master's inputs while its outputs are still parked.
   * - 9, clk high
     - First half-window (win_s): the outputs drive the capacitor straight.
   * - 9 low, 10 high
     - The outputs are parked for one cycle, and sel_neg puts -0.2 V on the inputs from step 10.
   * - 10, clk low
     - Second half-window (win_c): the outputs drive the capacitor crossed, so the cell's own offset
       integrates to zero.
   * - 11, clk high
     - strobe clocks the StrongARM, and the SR latch holds its decision on comp.
   * - 12
     - At the rising edge the trial bit is cleared if comp is high (Gm too high).

Both half-windows and the strobe are opened and closed by clock edges. en_s and en_strobe change on the falling
edge and en_c on the rising edge, each while its gate's clock input holds the gate closed, and the flow holds
every enable after the closing edge at its gate, so both ends of both windows pass through the same path.

At done, en_cal falls, the master's bias and the preamplifier are switched off and the StrongARM is no longer
clocked. The code holds until the next reset. The held code does not follow temperature, so the edge moves as
the die warms or cools after calibration (it falls as the die warms), and a reset calibrates again. During a
search the filter runs at the trial code, so its response is not valid until done is high, and a new reset
restarts the search from code 32. With cal_en low, code follows code_in, done stays low and the calibration
blocks stay off.

Bank hold and range changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

bank_on closes the bank switches in the first range. It is also held high while rst_n is low and through a bank
hold of 48 rising clock edges after the release of rst_n (12 us at 4 MHz), in either range and in either mode.
The hold has a 6-bit counter of its own, so calibration still starts after the 16 wake cycles. The banks' plates
are therefore released at 0 V once the ladder's common mode has settled after the supply ramp.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Condition
     - bank_on
     - Range in effect
   * - rst_n low
     - high
     - first
   * - fewer than 48 rising clk edges since the release of rst_n
     - high
     - first
   * - after the hold, range2 low
     - high
     - first
   * - after the hold, range2 high
     - low
     - second

With range2 high, bank_on falls one clock-to-output delay after the 48th rising edge. Outside reset and the
hold it follows range2 combinationally, so a change of range2 takes effect through the logic and the driver
alone.

bank_on and bank_slow reach the switches through the bank driver, which has three states.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - bank_on
     - bank_slow
     - Gate line
   * - low
     - either
     - pulled down within 5 ns (switches open, second range)
   * - high
     - low
     - pulled up within 12 ns (reset, bank hold, first range after the slow path)
   * - high
     - high
     - ramps from a few nA: fast to near the switches' turn-on, then slowly through it

The logic holds bank_slow high in the second range after the hold, through a two-flop synchroniser of range2
that starts only once the hold is over, and for 2048 cycles (512 us) after range2 falls. A change to the first
range therefore closes the switches slowly: one unit's plate, charged under a 400 kHz tone, falls from 90 % to
10 % of its level in 12.4 us (ss_cold) to 39.4 us (ss_hot), and the gate line reaches the supply before the
hard pull-up takes over (bank_driver bench at the five corners, schematic). A reset, the bank hold and every
change to the second range use the hard path. After a change to the first range, its response is valid once
bank_slow has ended, 2048 cycles (512 us) after the change; until then its gain and distortion can miss their
figures.

The startup bench powers up from a 1 us supply ramp in each range, with bank_on and bank_slow driven from
sources as the logic would drive them after a release of rst_n at the end of the ramp, through the bank
driver, so in the second range bank_on falls at 13 us. The release kicks the nodes by the switches' own charge.
startup_ramp, outside CI, does the same from a 100 us ramp.

Under a signal an open unit's floating plate rectifies through its switch's channel and junction and charges
up over milliseconds. One range_unit open under 0.1 V a side at 400 kHz charged its plate to +44.0 mV after 2
ms and +44.5 mV after 10 ms at ff_hot, +37.4 mV after 10 ms at ss_hot and -24.4 mV at ss_cold (``make
plate_charge``, schematic). On the slow path the change to the first range lets the plates go as the switches
turn on. The range_change bench starts every open plate at +45 mV with a 0.4 Vpp tone at 400 kHz running, and
changes to the first range: the output common mode stayed within -18.3 mV (ss_cold) to +19.4 mV (ff_hot) of
vcm up to 55 us after the change, against ±50 mV, with the common mode's own offset included (signoff sim
range_change at the five corners, extracted gm_cell, other blocks schematic; Design notes, Bank driver and the
range change under a signal). The filter need not be recalibrated after a change of range.

Tuning range and model
~~~~~~~~~~~~~~~~~~~~~~

The tune DAC spans 0.083 V at code 0 to 0.29 V at code 63, at 2.0 % a code. The calibrated codes (13 to 53)
leave 13 codes below and 10 codes above. With 8 fixed-seed mismatch samples at each end of the range, the
search ended on codes 52 to 54 at ss_hot and 11 to 16 at ff_cold, with calibrated edges of -2.01 to +0.44 % and
-2.06 to +1.71 % in the first range (`make mismatch_cal` on commit f0711f7, layout and schematic, in Design
notes, Tuning range under mismatch). With eight samples these spreads are rough, and they predate the second
range.

The model bench predicts the code and the calibrated edge of both ranges from cell and master runs at each
corner. The model_residual bench draws 2000 mismatch samples of the cells' Gm, offset, lag and output
conductance, the capacitor units, the master's trial, the comparator and the tune line, each draw rounding to
its own code. The rows judge the mean of the draws plus or minus three sigma, the one further from zero. The
model's figures for the first range are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model code
     - Cal code
     - Code sigma
     - Predicted edge (%)
     - Model against transistors (%)
     - Mean of draws (%)
     - Three sigma (%)
     - Mean ± three sigma (%)
   * - tt
     - 30
     - 29
     - 1.39
     - -0.03
     - -0.01
     - -0.49
     - 2.58
     - -3.07
   * - ss_cold
     - 31
     - 31
     - 1.33
     - +0.69
     - -0.20
     - +0.91
     - 2.56
     - +3.47
   * - ss_hot
     - 53
     - 53
     - 0.91
     - -1.77
     - -0.09
     - -1.46
     - 2.07
     - -3.52
   * - ff_cold
     - 14
     - 13
     - 1.89
     - +0.46
     - +0.15
     - -0.36
     - 3.05
     - -3.41
   * - ff_hot
     - 36
     - 36
     - 1.24
     - -1.00
     - +0.44
     - -1.29
     - 2.40
     - -3.69

The second range uses the same code and the same draws:

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted edge (%)
     - Model against transistors (%)
     - Mean of draws (%)
     - Three sigma (%)
     - Mean ± three sigma (%)
   * - tt
     - +0.36
     - +0.17
     - -0.10
     - 2.91
     - -3.01
   * - ss_cold
     - +1.67
     - -0.04
     - +1.91
     - 3.02
     - +4.92
   * - ss_hot
     - -2.78
     - -0.02
     - -2.47
     - 2.32
     - -4.80
   * - ff_cold
     - -0.13
     - +0.36
     - -0.98
     - 3.33
     - -4.31
   * - ff_hot
     - -1.89
     - +0.73
     - -2.19
     - 2.60
     - -4.78

The predicted edge is the model's at its code without mismatch, and the model against transistors is the
model's edge less the transistors' at the same code (model and model_residual benches, `.ci/run` of 5b71e79,
from cell runs on the layout and schematic). The model's code matches the cal bench's at ss_cold, ss_hot and
ff_hot and is one above it at tt and ff_cold, a difference that lies in the cal transient and is open. The code
step alone moves the nominal edge by -0.27 to +0.82 % in the first range and -0.26 to +0.86 % in the second.

Against eight fixed-seed samples of the whole calibration (`make mismatch_cal`), the model's code sigma agrees
(0.91 against 0.83 codes at ss_hot, 1.89 against 1.81 at ff_cold). Its three sigma of the first range's edge,
2.07 % at ss_hot and 3.05 % at ff_cold, lies below the samples' 2.55 and 3.84 %, inside the 95 % interval of an
8-sample sigma (Design notes, Both ranges and the two gaps of the first model). The second range's mean plus
three sigma at ss_cold, +4.92 %, lies 0.08 % inside the limit.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in transient, so the output noise of this
clocked circuit can only be estimated. The figure is a .noise estimate made by the model bench at every corner:
the .noise densities of a gm_cell (extracted) are carried through the ladder's transfer impedances of the first
range to the differential output and integrated from 10 kHz to 1 MHz. It reads 195 uVrms at tt and 158 to 242
uVrms over the corners, above the stretch limit of 150 uVrms, so the stretch row is unmet (`.ci/run` of
5b71e79). At tt the density falls with a flicker slope from about 340 nV/√Hz at 10 kHz to 200 nV/√Hz at 100
kHz, is lowest at about 170 nV/√Hz near 500 kHz and peaks near the edge. Noise on the Vtune line, from the DAC
and its buffer, moves the cells' Gm together and adds 26 to 48 uVrms of sidebands to a 0.4 Vpp tone, which the
zero-input figure leaves out. The bench checks that the DAC's poly resistors make their thermal noise (0.96 to
0.98 of 4kT Re(Z)). The run gives no noise estimate for the second range.

A gm_cell's output noise current at 1 MHz is about 2.3 pA/√Hz at tt and 2.5 pA/√Hz at ff_cold, from its
assistant amplifiers' input pairs and mirrors (about 56 to 60 % of the output noise power together), its PMOS
loads (17 to 23 %) and its triode pair (22 to 30 %, most of the flicker) (`make noise_breakdown`, schematic).
The stretch limit would need the filter's impedance level lowered by about 2.5, with about 680 uA more supply
and 2.5 times the ladder's capacitor area.

.. figure:: datasheet_noise.png
   :width: 100 %

   Output noise density of the first range at every corner, .noise estimate of the model bench, `.ci/run` of
   5b71e79, gm_cell extracted, the other blocks schematic. The grey band is 10 kHz to 1 MHz.

Crossings and corners outside the signoff run
---------------------------------------------

`make crossings` runs each block's shortest bench, outside CI, at slow and cold, at fast and hot with 1.62 V,
and with the passives against the transistors (Design notes, Crossings, run on commit f0711f7, layout and
schematic). That run predates the second range. Every row of the specification that those benches measure
holds there (offset and idle current were not run). The calibrated edge stays within -2.30 % (ff_hot_low) and
+1.38 % (ss_cold). The two unmet design review rows miss further there: the DC gain of node 1 is 57.6 dB at
ff_hot_low and the lag of a cell reaches -0.249 deg at ss_passive_low_cold. With a 100 us supply ramp and the
code pins following the supply, every node reaches its operating point before the ramp ends, at tt and at every
crossing. The master trial's crossing against k = 1 reads +0.02 to +0.20 % at five crossings and +0.32 % at
ss_passive_low_cold, 0.02 % outside the design review's 0.3 %.

Both ranges ran at the crossings on the present design (Design notes, Crossings of the landed second range;
cal on 748f2ec, gm_loops and startup on 085ed05, layout and schematic). Every row of the specification holds
there in both ranges, and each calibration ends in 95 cycles with the same code in both. The calibrated edge of
the second range reads -4.15 % at ff_hot_low (code 35, one step below ff_hot's) and -3.30 % at
ss_passive_low_hot, outside the 3 % that the corners keep without mismatch, and +1.71 % at ss_cold. The lag of a
cell at 2 MHz reaches -0.734 deg at ss_passive_low_cold.

Layout
------

Only gm_cell is drawn. It is drawn by a gdstk script and is 66.8 by 124.8 um, 8335 um2 including its MIM
capacitors, with 1181 fF of extracted wiring. It is clean in KLayout's and Magic's DRC and matches its schematic
in netgen (38 devices and 9 ports), and the planted layout fault cascode_gate_on_ga is caught by LVS (`signoff
run` of the gm_cell configuration in the `.ci/run` of 5b71e79, SIGNOFF PASS). The other blocks are not drawn, so
the area of the IP is not known yet.

The banks are not drawn either. Their 124 units of 9.97 um, with the spacing between plates, are estimated at
about 0.016 mm2. This is an estimate, not a drawn figure.

The triode pair and the replica share one common-centroid row with a dummy at each end (dummy, xm1a, xm1b, xm2a,
xm2b, xm1b, xm1a, dummy), with a diffusion break between the held drains xa and xb. Each assistant's input pair
is interdigitated (ABBAABBA), the three PMOS loads form one common-centroid row with dummies, and the CMFB sense
pair sits outside its reference pair. Nets run on met3 spines mirrored about the centre of the cell, so the a and
b sides see the same wiring.

.. figure:: gm_cell_layout.png
   :width: 70 %

   The drawn gm_cell, from its GDS (`make layout_plot`).

Open items
----------

The items below are not met, not run or not built yet. Each stands in the pending list of the project.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - State and best figure
   * - Lag of a cell in place
     - Unmet at -0.595 deg (ff_cold, second range, 2 MHz), and at -0.200 deg (ff_cold) and +0.168 deg (ss_hot)
       in the first range, against ±0.1 deg (`.ci/run` of 5b71e79, gm_loops, layout), and -0.249 deg at the
       crossing ss_passive_low_cold (first range).
   * - DC gain of node 1
     - Unmet at 59.70 dB (ss_hot) against 60 dB (`.ci/run` of 5b71e79, gm_loops, layout), and 57.6 dB at the
       crossing ff_hot_low.
   * - Model's code
     - Open. The model's code is one above the cal bench's at tt (30 against 29) and ff_cold (14 against 13),
       and the cause, which lies in the cal transient, was not separated (Design notes, Both ranges and the two
       gaps of the first model).
   * - Output noise (stretch)
     - Unmet at 242 uVrms (ff_cold) and 195 uVrms at tt against 150 uVrms, .noise estimate of the model
       (`.ci/run` of 5b71e79). A stretch row gates nothing.
   * - Master trial at a crossing
     - +0.321 % at ss_passive_low_cold against the design review's ±0.3 % (make crossings on f0711f7, layout and
       schematic). The calibrated edge there is -0.27 %.
   * - Second range at the crossings
     - Every row of the specification holds. The project's 3 % row for the calibrated edge without mismatch
       misses at ff_hot_low (-4.15 %) and ss_passive_low_hot (-3.30 %) (see Crossings and corners outside the
       signoff run).
   * - Second range at three sigma
     - The model's calibrated edge with its three-sigma residual reads -5.22 % at ss_hot with the passives at
       their low end, the crossing ss_passive_low_hot, against 5 %, and +4.92 % at ss_cold (model bench).

The plots of this datasheet, except the layout, are written by scripts/datasheet_plots.py (`make datasheet`)
from a signoff run folder, build/signoff/achora unless DATASHEET_RUN names another. The committed plots come
from the `.ci/run` of 5b71e79, as each caption states.
