Achora datasheet
================

Achora is a self-calibrating third-order Chebyshev Gm-C low-pass filter on SKY130 for the transmit baseband of
a wearable radio, placed between the I or Q DAC and the upconverter. Its 0.5 dB ripple edge is 1.0 MHz, set at
power-up to within 5 % at every corner of a 1.62 to 1.98 V supply over 0 to 85 C.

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
      |   cal_en, code_in   |   cal_switch, Cm |      | C1, C2, C3      |
      |                     +-----------------+      +-----------------+
      +-> sel, pre, park, windows, strobe               inp,inn -> outp,outn

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Contents
   * - gm_cell
     - triode pair, two assistant amplifiers, lvt cascodes, cascoded PMOS loads, half-size replica (CMFF), CMFB
   * - filter
     - eight gm_cell instances, the floating ladder capacitors and five cap_mim_m3_1 units a side to vss on
       every node
   * - master
     - one gm_cell, the calibration switches (cal_switch) and the integrating capacitor of 21 units
   * - tune_dac
     - 6-bit res_high_po string graded by 2.0 % a code, from 0.083 V (code 0) to 0.29 V (code 63)
   * - dac_buffer
     - two-stage Miller amplifier in unity gain, drives Vtune
   * - comparator
     - NMOS preamplifier, StrongARM latch, SR latch
   * - bias
     - mirrors of the 10 uA reference, with enables for the master and the preamplifier
   * - sar
     - sequencer, SAR register and pin-mode multiplexer (SystemVerilog)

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
     - reset, active low, calibration starts at its release
     - CMOS
   * - cal_en
     - input
     - high to calibrate after each reset release, low for pin mode with the code from code_in
     - CMOS
   * - code_in[5:0]
     - input
     - tune code in pin mode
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

Every figure in the tables below comes from one run: `.ci/run` on a clean clone of commit 9de6832, which ran
`signoff run` on the achora and gm_cell configurations. In that run gm_cell is extracted from its drawn layout in
all nine places (eight ladder cells and the master), and every other block is simulated from its schematic. The
source column reads as follows:

* *layout and schematic*: transistors, gm_cell extracted in every place where the bench uses it, the other
  blocks on the schematic. The signoff table labels these rows "met on the schematic", because every block
  other than gm_cell is simulated from its netlist.
* *layout*: transistors, the extracted gm_cell alone (node 1 of the ladder as built, with its capacitors).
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
     - +0.41 %
     - +0.41 %
     - tt (only)
     - layout and schematic
     - 9de6832, pins
   * - Ripple-edge error of 1.0 MHz after calibration
     - within ±5 %
     - -1.52 %
     - -1.52 %
     - tt (+1.38 % at ss_cold)
     - layout and schematic
     - 9de6832, cal
   * - Calibration time, reset release to done
     - ≤ 120 cycles
     - 95 cycles
     - 95 cycles
     - every corner
     - layout and schematic
     - 9de6832, cal
   * - Attenuation at 3.0 MHz, calibrated code
     - ≥ 27 dB
     - 30.66 dB
     - 29.72 dB
     - ss_cold
     - layout and schematic
     - 9de6832, cal
   * - Passband ripple, calibrated code
     - ≤ 1.0 dB
     - 0.529 dB
     - 0.573 dB
     - ff_cold
     - layout and schematic
     - 9de6832, cal
   * - Differential output offset, untrimmed, \|mean\| + 3 sigma of 30 samples
     - ≤ 25 mV
     - 22.6 mV
     - 22.6 mV
     - tt (20.1 mV at ss_cold)
     - layout and schematic
     - 9de6832, offset
   * - THD, 0.4 Vpp differential, 200 kHz, calibrated code
     - ≤ -40 dBc
     - -70.1 dBc
     - -56.6 dBc
     - ss_hot
     - layout and schematic
     - 9de6832, cal
   * - THD, as above (stretch)
     - ≤ -50 dBc
     - -70.1 dBc
     - -56.6 dBc
     - ss_hot
     - layout and schematic
     - 9de6832, cal
   * - Supply current, filter running, calibration idle, code 30 by pins
     - ≤ 600 uA
     - 502.1 uA
     - 502.1 uA
     - tt (only)
     - layout and schematic
     - 9de6832, idle
   * - **Output noise, 10 kHz to 1 MHz, .noise estimate (stretch, unmet)**
     - ≤ 150 uVrms
     - 195 uVrms
     - 242 uVrms
     - ff_cold (154 at ss_hot)
     - model, from cell runs on the layout and schematic
     - 9de6832, model
   * - Model's ripple edge against the transistors' at the same code
     - within ±3 %
     - -0.57 %
     - -0.65 %
     - ss_cold (-0.21 % at ff_hot)
     - model against layout and schematic
     - 9de6832, model
   * - Phase margin of the assistant-amplifier loops
     - ≥ 45 deg
     - 52.97 deg
     - 52.08 deg
     - ff_cold
     - layout
     - 9de6832, gm_loops
   * - Phase margin of the CMFB, four loops on node 1
     - ≥ 45 deg
     - 66.80 deg
     - 65.23 deg
     - ss_hot
     - layout
     - 9de6832, gm_loops
   * - Phase margin of the Vtune buffer with its load
     - ≥ 45 deg
     - 78.45 deg
     - 76.95 deg
     - ff_cold
     - layout and schematic
     - 9de6832, buffer
   * - Start-up from a 1 us supply ramp, every node at its operating point
     - ≤ 20 us
     - 3.54 us
     - 4.30 us
     - ss_hot
     - layout and schematic
     - 9de6832, startup
   * - Logic's self-checking bench failures
     - 0
     - 0
     - 0
     - once, no analog corner
     - RTL in Icarus
     - 9de6832, sar_bench
   * - Logic outputs unknown after reset in Icarus
     - 0
     - 0
     - 0
     - once, no analog corner
     - RTL in Icarus
     - 9de6832, sar_bench
   * - Setup slack, slow corner, 5 % derate
     - ≥ 0 ns
     - +70.45 ns
     - +70.45 ns
     - ss_100C_1v60 Liberty
     - routed layout of the stock flow
     - 9de6832, sar_flow
   * - Hold slack, fast corner, 5 % derate
     - ≥ 0 ns
     - +0.103 ns
     - +0.103 ns
     - ff_n40C_1v95 Liberty
     - routed layout of the stock flow
     - 9de6832, sar_flow
   * - Violations after detailed routing
     - 0
     - 0
     - 0
     - final layout
     - routed layout of the stock flow
     - 9de6832, sar_flow

Design review rows
~~~~~~~~~~~~~~~~~~

These rows hold the cases of the design review (Design review, all four tables). Two of them are unmet.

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
     - 9de6832, cal
   * - Passband gain at 10 kHz, code 30 by pins
     - within ±0.2 dB
     - -0.007 dB
     - -0.007 dB
     - tt (only)
     - layout and schematic
     - 9de6832, pins
   * - Output common mode against vcm, code 30 by pins
     - within ±25 mV
     - -0.88 mV
     - -0.88 mV
     - tt (only)
     - layout and schematic
     - 9de6832, pins
   * - Assistant-loop phase margin, every one of 30 mismatch samples
     - ≥ 45 deg
     - not run at tt
     - 49.05 deg
     - ff_cold, sample 2
     - layout
     - 9de6832, gm_loops
   * - **Lag of a cell in place on node 1, at 1 MHz (unmet)**
     - within ±0.1 deg
     - -0.084 deg
     - -0.200 deg
     - ff_cold (+0.168 deg at ss_hot, also outside)
     - layout
     - 9de6832, gm_loops
   * - **DC gain of node 1 as built (unmet)**
     - ≥ 60 dB
     - 65.66 dB
     - 59.70 dB
     - ss_hot
     - layout
     - 9de6832, gm_loops
   * - Triode headroom margin at the 0.9 V input trough
     - ≥ 0 mV
     - 97.4 mV
     - 44.7 mV
     - ss_hot
     - layout
     - 9de6832, gm_loops
   * - Common-mode ringing after a 100 mV input step
     - ≤ 25 %
     - 0.31 %
     - 1.96 %
     - ff_cold
     - layout and schematic
     - 9de6832, startup
   * - Comparator decision with 0.35 mV, both signs
     - ≤ 125 ns, right sign
     - not run at tt
     - 1.16 ns, right sign
     - ss_cold (only)
     - schematic
     - 9de6832, comparator
   * - Calibration switch on-resistance, 0.7 to 1.1 V
     - ≤ 8 kOhm
     - not run at tt
     - 6.19 kOhm
     - ss_cold (3.27 at ss_hot)
     - layout and schematic
     - 9de6832, switch_ron
   * - Capacitor error after a 500 ns precharge
     - ≤ 0.2 mV
     - not run at tt
     - 0.0144 mV
     - ss_cold (0.0134 at ss_hot)
     - layout and schematic
     - 9de6832, switch_ron
   * - Master trial crossing against k = 1
     - within ±0.3 %
     - +0.272 %
     - +0.272 %
     - tt (+0.181 % at ss_cold, -0.124 % at ss_hot)
     - layout and schematic
     - 9de6832, master_trial
   * - Master trial sign at codes 0 and 63
     - too low at 0, too high at 63
     - right
     - right
     - tt, ss_cold, ss_hot
     - layout and schematic
     - 9de6832, master_trial
   * - Calibrated edge predicted by the model, no mismatch
     - within ±3 %
     - -0.16 %
     - -1.22 %
     - ff_hot (+0.72 % at ss_cold)
     - model, from cell runs on the layout and schematic
     - 9de6832, model

The lag of a cell in place and the DC gain of node 1 are the design review's own rows, not rows of the
specification, and the calibrated edge that they move stays within -1.52 to +1.38 % at every corner. The lag
follows the triode pair's gate-drain capacitance, which moves with Vtune while the cancelling capacitor is fixed.
Wider loads, which would add DC gain, slowed the common-mode feed-forward until the ladder's common mode
oscillated (Design notes, Common-mode feed-forward slowed by the loads). Both rows stay open.

Calibrated figures by corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cal bench runs one transient with the logic in Icarus through d_cosim (calibration, a second reset after
done, and a 200 kHz tone), then an AC at the code read at done, entered by pins. The figures below are the ones
that it printed in the run of 9de6832 (layout and schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code at done
     - Code after a second reset
     - Edge error (%)
     - Ripple (dB)
     - Attenuation at 3 MHz (dB)
     - THD (dBc)
     - Enable (cycles)
   * - tt
     - 29
     - 29
     - -1.52
     - 0.529
     - 30.66
     - -70.1
     - 12.22
   * - ss_cold
     - 31
     - 31
     - +1.38
     - 0.500
     - 29.72
     - -60.9
     - 14.10
   * - ss_hot
     - 53
     - 53
     - -1.16
     - 0.508
     - 30.04
     - -56.6
     - 14.10
   * - ff_cold
     - 13
     - 13
     - -1.25
     - 0.573
     - 30.82
     - -68.9
     - 10.34
   * - ff_hot
     - 36
     - 35
     - -1.01
     - 0.529
     - 30.57
     - -75.8
     - 9.78

At ff_hot the second calibration ends one code below the first, because that corner's trial sits on the
threshold between two codes. Both are valid results of the search.

.. figure:: datasheet_response.png
   :width: 100 %

   Calibrated response at every corner, relative to the gain at 10 kHz, with the edge that each corner's bench
   printed marked on the -0.5 dB line. The grey band is 1 MHz ±5 %. Cal bench, `.ci/run` of 9de6832, layout
   and schematic.

.. figure:: datasheet_code.png
   :width: 100 %

   Code at done at every corner, and after the second reset. Cal bench, `.ci/run` of 9de6832, layout and
   schematic.

.. figure:: datasheet_thd.png
   :width: 100 %

   Spectrum of the differential output at ss_hot, the corner of the highest THD, from a coherent FFT of the
   record from 30 to 40 us resampled at 40 MS/s. THD takes harmonics 2 to 9. Cal bench, `.ci/run` of
   9de6832, layout and schematic.

Calibration
-----------

With cal_en high, the sar logic counts rising clock edges from the release of rst_n. The first 16 cycles let
the master's bias and the preamplifier start. The search then decides code[5] down to code[0] in 13 cycles a
bit and raises done at the 95th rising edge after release, within 95 clock periods (23.75 us at 4 MHz). The
specification allows 120 cycles. The cal bench measured 95 cycles at every corner (9de6832).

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
clocked. The code holds until the next reset. During a search the filter runs at the trial code, so its
response is not valid until done is high, and a new reset restarts the search from code 32. With cal_en low,
code follows code_in, done stays low and the calibration blocks stay off.

The tune DAC spans 0.083 V at code 0 to 0.29 V at code 63, at 2.0 % a code. The calibrated codes of the run
(13 to 53) leave 13 codes below and 10 codes above. With 8 fixed-seed mismatch samples at each end of the
range, the search ended on codes 52 to 54 at ss_hot and 11 to 16 at ff_cold, with calibrated edges of -2.01 to
+0.44 % and -2.06 to +1.71 % (`make mismatch_cal` on commit f0711f7, layout and schematic, in Design notes, Tuning
range under mismatch). With eight samples these spreads are rough.

The model bench predicts the code, the calibrated edge and its three-sigma spread from cell runs at each
corner (`.ci/run` of 9de6832). Its code is the cal bench's or one above it, and the three-sigma residual of the
calibrated edge is 1.8 to 2.5 %. The code step alone moves the nominal edge by -0.53 to +0.96 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model code
     - Cal code
     - Predicted edge (%)
     - Three-sigma residual (%)
     - Code sigma
   * - tt
     - 30
     - 29
     - -0.16
     - 2.23
     - 1.41
   * - ss_cold
     - 31
     - 31
     - +0.72
     - 2.11
     - 1.34
   * - ss_hot
     - 54
     - 53
     - +0.29
     - 1.81
     - 0.91
   * - ff_cold
     - 14
     - 13
     - +0.21
     - 2.48
     - 1.91
   * - ff_hot
     - 36
     - 36
     - -1.22
     - 2.10
     - 1.23

Against eight fixed-seed samples of the whole calibration (`make mismatch_cal`), the model's code spread agrees
(0.91 against 0.83 codes at ss_hot, 1.91 against 1.81 at ff_cold), while its edge spread is about a third
lower, so the residual above is an underestimate (Design notes, Model).

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in transient, so the output noise of this
clocked circuit can only be estimated. The figure is a .noise estimate made by the model bench at every corner:
the .noise densities of a gm_cell (extracted) are carried through the ladder's transfer impedances to the
differential output and integrated from 10 kHz to 1 MHz. It reads 195 uVrms at tt and 154 to 242 uVrms over
the corners, above the stretch limit of 150 uVrms, so the stretch row is unmet. The density is flat at about
200 nV/√Hz through the passband with a flicker rise below 100 kHz. Noise on the Vtune line, from the DAC and its
buffer, moves the cells' Gm together and adds 24 to 48 uVrms of sidebands to a 0.4 Vpp tone, which the zero-input
figure leaves out. The bench checks that the DAC's poly resistors make their thermal noise (0.96 to 0.98 of
4kT Re(Z)).

.. figure:: datasheet_noise.png
   :width: 100 %

   Output noise density at every corner, .noise estimate of the model bench, `.ci/run` of 9de6832, gm_cell
   extracted, the other blocks schematic. The grey band is 10 kHz to 1 MHz.

Crossings and corners outside the signoff run
---------------------------------------------

`make crossings` runs each block's shortest bench, outside CI, at slow and cold, at fast and hot with 1.62 V,
and with the passives against the transistors (Design notes, Crossings, run on commit f0711f7, layout and
schematic). Every row of the specification that those benches measure holds there (offset and idle current were
not run). The calibrated edge stays within -2.30 % (ff_hot_low) and +1.38 % (ss_cold). The two unmet design
review rows miss further there: the DC gain of node 1 is 57.6 dB at ff_hot_low and the lag of a cell reaches
-0.249 deg at ss_passive_low_cold. With a 100 us supply ramp and the code pins following the supply, every node
reaches its operating point before the ramp ends, at tt and at every crossing. The master trial's crossing
against k = 1 reads +0.02 to +0.20 % at five crossings and +0.32 % at ss_passive_low_cold, 0.02 % outside the
design review's 0.3 %.

Layout
------

Only gm_cell is drawn. It is drawn by a gdstk script and is 66.8 by 124.8 um, 8335 um2 including its MIM
capacitors, with 1181 fF of extracted wiring. It is clean in KLayout's and Magic's DRC and matches its schematic
in netgen (38 devices and 9 ports), and the planted layout fault cascode_gate_on_ga is caught by LVS (`signoff
run` of the gm_cell configuration in the run of 9de6832). The other blocks are not drawn, so the area of the IP
is not known yet.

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

These items stand in the pending list of the project and are not met or not built yet.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - State and best figure
   * - Lag of a cell in place
     - Unmet at -0.200 deg (ff_cold) and +0.168 deg (ss_hot) against ±0.1 deg (9de6832, layout), and -0.249 deg
       at the crossing ss_passive_low_cold.
   * - DC gain of node 1
     - Unmet at 59.70 dB (ss_hot) against 60 dB (9de6832, layout), and 57.6 dB at the crossing ff_hot_low.
   * - Output noise (stretch)
     - Unmet at 242 uVrms (ff_cold) and 195 uVrms at tt against 150 uVrms, .noise estimate of the model
       (9de6832). A stretch row gates nothing.
   * - Master trial at a crossing
     - +0.321 % at ss_passive_low_cold against the design review's ±0.3 % (make crossings on f0711f7, layout and
       schematic). The calibrated edge there is -0.27 %.
   * - 2 MHz range
     - Not built yet.

The plots of this datasheet, except the layout, are written by scripts/datasheet_plots.py (`make datasheet`)
from a signoff run folder, build/signoff/achora unless DATASHEET_RUN names another. The committed plots come
from the run named in each caption.
