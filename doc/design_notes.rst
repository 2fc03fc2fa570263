Design notes
============

Each failure met while building Achora is kept here with its cause and its fix. Figures name the run that
made them and their source (schematic, model or extracted layout).

Bank driver and the range change under a signal
-----------------------------------------------

An open range_unit's bottom plate is held only by its switch's subthreshold channel and drain junction to vss.
Under a tone both conduct more when the plate swings below vss than above it, so the plate rectifies and
charges up over milliseconds. One unit open under 0.1 V a side at 400 kHz (``make plate_charge``, schematic
range_unit, on the tree of this section) reached +44.0 mV after 2 ms and +44.5 mV after 10 ms at ff_hot, +22.8
and +37.4 mV at ss_hot, -0.41 and -1.69 mV at tt, -1.97 and -7.07 mV at ff_cold, and -4.97 and -24.4 mV at
ss_cold, where the junction's leakage wins. A gate line that rises in nanoseconds grounds every plate at once.

The bank driver (cells/bank_driver.spice) sits between the logic and the gate line. bank_on low pulls the line
down hard; bank_on high with bank_slow low pulls it up hard, as while rst_n is low and through the bank hold in
either range, so that the plates stay grounded as the supply ramps. With bank_slow high the line ramps from a
few nA that the bias block's reference line sets, so the switches pass from weak to strong inversion over tens
of microseconds. A detector (a replica of four switches against a few nA) gives the line several times
that current until it nears the switches' turn-on, so the ramp does not spend its first tens of microseconds
below it.

The first cuts failed in four ways.

- A 1/50 mirror drawn 1.2 by 60 um had no model: the kit's nfet_01v8 models end at 20 um, so the long devices
  are stacks of 8 um ones.
- With mirrors of different lengths the ramp's current moved by four times between corners, because the pairs
  run in weak inversion, where a difference of threshold between lengths sets the ratio. Every mirror pfet is
  now 8 um long and the ratios come from width and series count.
- The hard pull-up and pull-down were 0.15 um long; their leakage at ff_hot was comparable with the ramp's
  current and sped the line up. They are 0.5 um long now, and still switch the line within 12 ns.
- A plate under a tone does not discharge while its switch is in weak inversion, whatever the gate voltage:
  there the channel's current is exponential in the plate voltage, so the rectified level holds (about +40 mV
  with 0.1 V a side) and only its time constant changes. It discharges as the switch enters moderate and strong
  inversion, where the channel is nearly linear, so the slow path is judged by the plate's mean over each period
  of the tone, not by the gate's rise. The first ramp (15 nA, about 66 mV/us) took the plate from 90 % to 10 %
  of its level in about 1.3 us at tt; the ramp was cut to a few nA and the detector added.

The bank_driver bench drives 124 range_units on a node carrying the tone, one plate starting at 50 mV, through
a change to the first range on the slow path, the end of the slow count at 512 us, a change to the second
range and a change on the hard path. With six 0.42/8 pfets in series as the ramp's source, the plate fell from
90 % to 10 % of its level in 16.8 us (tt), 12.4 (ss_cold), 39.4 (ss_hot), 12.8 (ff_cold) and 17.2 us (ff_hot),
against 10 us or more (row bank_discharge); the gate line then reached the supply before the end of the count
(0.9999 of it at ss_hot), and the hard edges took 2.3 to 5.0 ns falling and 4.2 to 11.6 ns rising (signoff sim
bank_driver at the five corners, schematic, on commit 3201eee's circuit).

The range_change bench powers the whole circuit up in the second range in pin mode at code 30, with every open
unit's plate held at +45 mV at the operating point (the ff_hot figure above, the worst corner, rounded up) and
a 0.4 Vpp tone at 400 kHz running from the start, and changes to the first range at 5 us on the slow path. The
output common mode stayed within -7.0 mV (tt), -18.3 (ss_cold), -7.2 (ss_hot), +7.3 (ff_cold) and +19.4 mV
(ff_hot) of vcm up to 55 us after the change, against ±50 mV (row range_change; signoff sim range_change at
the five corners on 7b7c865, extracted gm_cell, other blocks schematic). By then the plate had fallen to 0.01
mV or less, except at ss_hot, where it held 2.4 mV (5 % of its start) with the gate line at 0.52 V. These
figures include the common mode's own offset before the change (+15.4 mV at ff_hot).

With the slow path left out (the planted fault bank_slow_path_left_out, the hard pull-up gated by bank_on
alone) the common mode at ff_hot fell from +11.0 mV before the change to -13.6 mV, a dip of 24.6 mV, against
6.4 mV on the slow path (its mean over a period moved by 4.6 mV against 1.1 mV). That is about 0.55 of the
plates' 45 mV, less than the 0.7 to 0.8 that the plan estimated, and it stays within ±50 mV of vcm, so the
range_change row alone does not catch the fault; bank_discharge does (0.78 us at ff_cold). At ss_cold, where
one unit's plate goes to -24 mV after 10 ms, the change moves the common mode the other way; the bench holds
the larger, positive level at every corner.

The startup bench now powers up through the real driver in both ranges at the 1 us ramp, with bank_on rising
with the supply, and no longer changes range: a change on the slow path lasts tens of microseconds, and its
case with a tone and charged plates is the range_change bench. The change without a tone is not simulated any
more. startup_ramp of crossings/achora.toml powers up in both ranges at the 100 us ramp.

CI time with the range change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cal bench held both calibrations in one 70 us transient, the longest job of the run. It now runs one
transient for each range, each from its own power-up (the second with range2 high from the start, its 400 kHz
tone from 25 us and its THD read from 29 to 34 us), as two ngspice processes at once. At tt every figure came out
as before except thd_2mhz_dbc, 0.002 dB apart, and the bench took 325 s against 718 s (signoff sim cal at tt,
schematic blocks with extracted gm_cell, on the tree before and after the split). The idle bench averages from
9.25 to 14.25 us instead of 10 to 15 us; the supply current still drifts by about 1 uA over the first 15 us, so
the window could move only 0.75 us (+0.19 uA). The startup bench's common-mode steps come at 12 us and 18 us, 5
us after the slowest settling of each range, and its records end 6 us later; a settling time past 11.5 us in the
first range or 17.5 us in the second now fails the bench instead of reading as a figure.

The clean-clone .ci/run of b340ba8 took 2145 s on 8 cores (rows 1467 s, faults 591 s), 5.8 minutes over the
aim; the README gives each bench's summed run time. The rows took no longer than before, but the planted
cm_unit_missing, which reruns the model bench at every corner, took 590 s against 305 s, and the model bench's
own runs took 872 s against 659 s, which was not explained.

The supply current with calibration idle read 515.2 uA at tt in that run, against 502.1 uA in the run of
61ce21f. The bank driver alone draws 27 nA (an operating point of the bias block and the driver in the first
range, schematic), but in the idle bench, with its supply on a source of its own, it drew 13.3 uA. The idle
bench held rst_n high from the start, so the logic's flops were never reset and Icarus left bank_slow unknown,
which the bridge drives to mid-supply: the driver's input inverter conducted through. bank_on did not show it,
because !range2 alone sets it. The bench now resets the logic at power-up and releases it at 1 us, as every
other bench with the logic does, and reads 498.2 uA (signoff sim idle at tt on 0d86cae, schematic blocks with
extracted gm_cell; this run came after the .ci/run of b340ba8).

Logic outputs at an operating point
-----------------------------------

The plan ran the AC of the cal bench in the same deck as the transient, with the code entered by pins through
the logic's pin-mode multiplexer. A deck with the logic in pin mode (code_in = 101010) printed zero on every
logic output at its operating point, and an operating point after a transient printed zero too, with the
message that the Icarus run had already run and could not be reused. The co-simulated logic gives no outputs
at an operating point, so an AC in that deck would have seen code 0.

The AC now runs as a second deck (benches/cal_ac.sp) started by the cal bench's own script (benches/cal.py)
after the transient. It has no logic: the bench drives the code pins through 50 Ohm straight into the kit
buffers that feed the DAC, which is what the pin-mode multiplexer passes when cal_en is low. The script reads
the code at done from the transient, reads the buffered bits back from the AC deck's operating point
(ac_code), and fails when they differ.

Lag of the gm_cell in the ladder
--------------------------------

The first ladder at tt had 0.87 dB of ripple, with a peak of +0.37 dB near 800 kHz, and changing C1, C2 and C3 by
several hundred femtofarads moved the edge but left the ripple between 0.75 and 0.9 dB. Ideal stand-in cells of the
same Gm, parasitics and DC gain gave 0.50 dB, so the real cells carried about 0.8 degree of lag at 1 MHz that a
single cell with its outputs held at AC ground (-0.19 degree) did not show. The cause was the pair of 84 fF
capacitors that ran from each input to the opposite output to cancel the triode pair's gate-drain feedthrough. A
capacitor couples both ways, and in a leapfrog pair one cell's capacitors land straight across the two nodes and
the other's crossed, so their coupling cancels and the ladder saw the cell's own lag of about 1 degree. The
capacitors now run from each input to the opposite held drain (xa, xb), where they cancel the feedthrough without
coupling back, and are 112 fF to centre the phase over the corners. gm_loops now reports phase_error_deg as the
phase at 1 MHz of y21 - y12 of a cell in place on node 1, which is the part that survives in a leapfrog pair; the
earlier figure added the phase advance of the output conductance and hid the lag.

Common mode and DC gain of the gm_cell
--------------------------------------

The first cell held its output common mode 50 mV below to 45 mV above vcm over the corners, because the three
cascodes that hold xa, xr and xs ran at different current densities and drain voltages, and at ss the node pm sat
only 0.14 V above xr. All three cascodes are now built from 0.5 um fingers at the same current a finger, the loads
are wider so that pm sits lower, the CMFB mirror is pfet_01v8 so that cd tracks pm, and the CMFB sense is twice as
strong. The DC gain was 46 to 56 dB at the hot corners, where the PMOS cascode had about 0.28 V at 1.62 V. The loads
are now 72/3 (vdsat 0.12 V) with 160/4 cascodes. Low-threshold loads were tried and were worse because of their
output conductance.

The assistant amplifiers were unstable at first (phase margin -9 to 15 degrees) because the transcapacitance of
large PMOS inputs and the cascode's gate-source capacitance dominated ga. They now have 8/2.5 inputs, a small
cascode, 88 fF on ga and gb and a slow NMOS mirror whose pole lies well below crossover. nfet_01v8_lvt at L = 0.5
sits on a model bin edge where some widths get a negative Pclm, so the cell uses L = 0.6 and no nf on lvt devices.

Tune DAC string
---------------

Each res_high_po carries a fixed end resistance of 278 Ohm with no temperature coefficient, which would skew the
graded ratios of the string. The segment lengths are computed with it taken out, on the 1.41 um width, because the
0.35 um width cannot reach the shortest segment at 2 uA. scripts/tune_dac.py holds the fit and writes the cell.

Common-mode oscillation through node 2
--------------------------------------

The first cal run at ss_hot (schematic) gave -43 dBc of THD, with HD3 at -43.7 dB, and its output common mode
swung 187 mV peak to peak. The swing was a 6.2 MHz oscillation of about 56 mV amplitude. The common mode inverts
from node 1 to node 2 and back, a positive loop that only each cell's feed-forward and CMFB hold, and the floating
capacitors leave the common mode with little more than the cells' own capacitance. The startup bench's 100 mV
input common-mode step made node 1 ring with 18 zero crossings (27 % excursion past the final value) on a scratch
copy of the same run. With 1 pF a side to vss on every node the ringing was gone (two crossings, none past the
final value) and node 1 settled to 1 mV in 0.24 us; 0.5 pF on node 2 alone still rang. Every node now carries five
cap_mim_m3_1 units a side to vss, and the floating capacitors are smaller by half of that.

The startup bench first reported the common-mode step as an overshoot against the final change. Because the
feed-forward cancels most of an input common-mode step, the final change of node 1 is about 1 mV and that figure
read 1400 %. It now reports cm_overshoot_pct as the excursion past the final value after the largest one, as a
share of the largest one, and cm_peak_mv as the largest one.

Offset of the gm_cell
---------------------

The first offset run (30 samples, tt, schematic) gave a sigma of 11.1 mV and \|mean\| + 3 sigma of 33.7 mV against
25 mV. Because mismatch in the kit moves only each device's threshold, a 0 V source in series with every gate of a
scratch copy gave each device's linear weight on the output, and combined with each device's sigma from the kit it
predicted 8.9 mV for the filter alone (60 seeded runs of the filter alone gave 8.2 mV). The assistant input pairs
gave 7.4 mV of it (a weight of 1.75 on each device, through gds1/gm1), the PMOS loads 4.0 mV (gm_p/Gm, 4.3), the
triode pair 2.2 mV and the assistant mirrors 1.9 mV. The assistant inputs are now 56/1.43 (80 um2), wide and short
because a longer gate on xa costs phase margin (a 16/5 pair cut assist_pm at ff_cold from 46 to 26 degrees), the
mirrors 1.64/20, and the loads 90/5. A 0.9/20 mirror raised its gate until the diode-side input lost headroom and
the tail's mismatch took over, and a 60/5 load lost 1 dB of DC gain at ss_hot. The predicted output sigma is now
5.0 mV for the filter alone.

Master trial
------------

Comparator decisions were wrong at tt and ff_cold in the first comparator bench, because the latch regenerates in
about 0.2 ns and the default time step skipped over it. The comparator and master benches now limit the time step
(20 ps in the comparator bench) and set reltol=1e-5, because the trial's end voltage moved by up to 2 mV (1 % of
the step) with the time step. The comparator's input capacitance changes with its differential input, so the
capacitance on the plates is timed over the whole -0.2 to 0 V range (measuring it at -0.2 V left a k error of
0.8 %). Park and window switches overlapped on coincident edges and gave a k error of -1.9 % at ff_cold, so
cal_switch now holds park off by break-before-make gates while a window is open. Charge injected when the
precharge gates open left 0.23 mV on the plates at tt, and half-size dummies on the capacitor side of those gates
bring it to 0.06 mV or less. The SR latch after the StrongARM is metastable at an operating point with the strobe
low, so idle current and settled levels are taken from transients.

Logic clock gating in the master
--------------------------------

The logic gates the clock into the two windows and the strobe (win_s = clk and en_s, win_c = not clk and en_c,
strobe = clk and en_strobe). en_s and en_strobe change on the falling edge and en_c on the rising edge, each
while its gate's clock input holds the gate closed, so both ends of both windows are clock edges through the same
path as long as the enable reaches the gate after the clock edge (see Logic below).

Common-mode feed-forward slowed by the loads
--------------------------------------------

The offset work widened the PMOS loads from 72/3 to 90/5 (450 um2 each). With them the startup bench (schematic)
found the ladder's common mode still swinging about 40 mV, with a period of about 10 us, when the input
common-mode step arrived at 30 us at tt and ff_cold, the ringing reached 38 % at ss_cold and ff_hot, and the cal
bench at ff_hot read -28.8 dBc of THD. Swapping back one change at a time on scratch copies at tt showed that the
loads alone did it: the three load gates hang on the feed-forward node pm, and their capacitance moved the
feed-forward pole down until the loop of node 1 and node 2 oscillated, as the second design review had warned.
With the 72/3 loads restored and the rest of the offset work kept, startup settles in 3.1 to 4.1 us and rings at
most 3.8 % at every corner, ff_hot reads -75.6 dBc, and the offset is 20.2 mV at tt and 17.9 mV at ss_cold
(\|mean\| + 3 sigma of 30 samples, against 25 mV).

gm_loops on 30 mismatch samples at ff_cold
------------------------------------------

The design review asked for 30 mismatch samples of gm_loops at ff_cold (make mismatch_ff_cold) to bound the
master-to-filter Gm spread from the assistant offsets. Run on the schematic before the load change above, it gave
gm_us 31.683 to 31.755 (sigma 0.018 uS) and assist_pm_deg 44.8 to 47.0. The gm_us figure does not bound the spread,
because the bench calibrates Vtune on the same sample that it then measures. From the kit's sigma of the 80 um2
assistant inputs (0.65 mV a device), a cell's Gm error is about 0.65 mV / 108 mV, 0.6 % at one sigma at ff_cold,
which is an estimate and not a run. The model bench now draws its own seeded samples and reads 0.49 % at ff_cold
(.ci/run of 9de6832, Model below).

Bench faults
------------

The first buffer bench read tap 62 (0.2635 V) as code 63, because its b0 waveform rose at 6 us instead of 3 us. The
bit waveforms were mended. After a new AC analysis, ngspice no longer sees the vectors of the earlier one, so an
alter of the code bits failed and two phase margins were lost; the bench now holds those values in control
variables. The first offset deck measured with par() inside a control section, which ngspice refuses there; it now
takes the difference into a vector first.

The ladder's sign was first checked with ideal stand-in cells whose controlled sources injected current into
outp instead of drawing it out. An AC analysis cannot tell the two apart, because negating every Gm leaves the
magnitude of the response unchanged, so the stand-in check was repeated with a transient step, which settles only with the
right sign.

When the tuning range moved and the typical code by pins went from 28 to 30, the idle bench kept its code pins
at 28, so the supply current of the signoff run of 27f58b7 (490 uA) was taken at code 28. The idle bench now
enters code 30 like the other pin-mode benches, and reads 502 uA (.ci/run of 9de6832), because a higher code
raises Vtune and the triode branches' current with it.

Assistant margin at ff_cold
---------------------------

With 134 fF on ga and gb, assist_pm at ff_cold was 47.2 deg (gm_loops, schematic), and 30 fixed-seed samples
there spanned 44.4 to 50.5 deg, so some samples missed 45 deg, and the layout was still to add capacitance on
xa and ga. The compensation capacitors are now 150 fF (8.5 um a side) and the cross capacitors were recentred
with them. On the schematic this gave 51.0 deg at ff_cold and 54.4 deg at ss_hot, and on the extracted cell
52.1 to 54.1 deg over the five corners (`signoff run signoff/gm_cell.toml`).

Triode headroom of the extracted cell
-------------------------------------

gm_loops first read the triode headroom from the operating point of xm1a inside the cell. Extraction renames
and splits devices, so that vector does not exist in the extracted netlist. The bench now reads it from a
sense copy of xm1a outside the cell, whose gate and drain follow inp and xa through controlled sources, and
gave the same figure as before on the schematic (45.1 mV at ss_hot).

Enable time under mismatch
--------------------------

The cal bench first took the enable time as the moment the master's parked outputs came within 1 mV of vcm.
One of eight ss_hot samples (schematic) never did, because mismatch leaves the parked outputs a few millivolts
off vcm, and read 22.0 cycles, the whole wake time. The bench now judges each parked output (its mean over a
clock period) and each bias against its own level two cycles before the first precharge, as the startup bench
does, so the figure says whether the first trial starts from settled levels. A node that is still moving
there reads as the whole wake time. The same eight samples then read 13.51 to 13.66 cycles (`signoff sim
signoff/achora.toml cal --corner ss_hot --samples 8`, schematic, before the range change below).

Drawing gm_cell
---------------

scripts/gm_cell_layout.py draws the cell in rows placed by hand, from the bias resistor at the bottom to the
load cascodes at the top, with one n-well over the PMOS rows (66.8 by 124.8 um, 8335 um2 with the MIMs, from
`signoff run signoff/gm_cell.toml`). The triode pair and the replica share one row (dummy, xm1a, xm1b, xm2a,
xm2b, xm1b, xm1a, dummy), with a diffusion break between the held drains xa and xb, which no shared region can
join. Each assistant's input pair is interdigitated (ABBAABBA), the three PMOS loads are one common-centroid
row (xpd1, xp1a, xp1b, xp1b, xp1a, xpd1) with dummies, and the CMFB sense pair sits outside its reference pair.
Nets run on met3 spines mirrored about the cell's centre, so that the a and b sides see the same wiring.

The schematic was refolded to the drawn fingers (nf on the assistant inputs and the loads) and lost its wire
estimates, which the extraction now gives (1181 fF of wiring in all, `signoff run signoff/gm_cell.toml` on commit 635340e). The extracted cell's lag at
1 MHz moved
from the schematic's -0.162 to +0.141 deg to -0.201 (ff_cold) to +0.167 deg (ss_hot), and the cross
capacitors were resized from 134 to 147 fF to centre it. Both figures still miss the plan's 0.1 deg, which
stays open.

Tuning range under mismatch
---------------------------

The first tune DAC ran from 0.093 to 0.27 V at 1.7 % a code. Eight fixed-seed samples of the cal bench
(schematic) ended on codes 6 to 13 at ff_cold and 54 to 57 at ss_hot, so a three-sigma sample at ff_cold came
within two codes of the bottom, and the extracted cell was expected to move every code upward. The string now
runs from 0.083 to 0.29 V at 2.0 % a code (scripts/tune_dac.py), which puts the nominal codes near 13 and 53
and keeps the codes that a search at ss_hot reaches (about 0.25 V) below the triode ceiling of about 0.28 V
that gm_loops implies there (44.7 mV of margin at 0.24 V). The ceiling is an estimate from that margin, not a
run at the highest code. The typical code by pins
moved from 28 to 30. The change was reviewed as an architecture change (doc/design_review.rst).

`make mismatch_cal` (8 fixed-seed samples of cal at ss_hot and ff_cold, extracted gm_cell, other blocks
schematic, run on commit f0711f7, after the ladder change below) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal code
     - Sample codes
     - Code sigma
     - Three sigma plus three codes
     - Sample edges (%)
     - Edge mean, sigma (%)
   * - ss_hot
     - 53
     - 52 to 54
     - 0.83
     - 5.5 (10 codes to the top)
     - -2.01 to +0.44
     - -0.95, 0.85
   * - ff_cold
     - 13
     - 11 to 16
     - 1.81
     - 8.4 (13 codes to the bottom)
     - -2.06 to +1.71
     - -0.14, 1.28

The nominal edge errors were -1.16 % (ss_hot) and -1.25 % (ff_cold). Over the samples, enable_cycles was 14.01
to 14.12 at ss_hot and 10.28 to 10.38 at ff_cold, THD -58.2 to -55.3 dBc and -68.4 to -62.6 dBc, attenuation at
3 MHz 29.66 to 30.24 dB and 30.06 to 30.91 dB, and ripple 0.51 to 0.52 dB and 0.55 to 0.60 dB. With eight
samples the sigmas are rough. The one-sided 95 % upper bound on the ff_cold sigma is about 3.3 codes, which
would ask for 12.8 codes, and the nominal 13 just clears it.

Calibrated edge of the extracted filter
---------------------------------------

With the extracted gm_cell in all nine places, the calibrated edge sat low at most corners (schematic of the
other blocks, make mismatch_cal on f093802 and make crossings on d354882, which differ only in the typical code by pins,
with the ladder units at 10 um): -2.11 % at ff_cold, -2.01 % at ss_hot,
+0.49 % at ss_cold and -3.16 % at the crossing ff_hot_low, with the ss_hot samples between -2.84 and -1.98 %.
These runs do not separate the causes (the cells' extracted capacitance on the ladder nodes against the
master's, and the cell's lag, which moves with the corner). Every
ladder unit (the floating capacitors and the capacitors to vss) is now 9.95 um, 1 % smaller than the master's
10 um unit, which raised the edge by about 0.9 % at every corner (-1.25 % at ff_cold, -1.16 % at ss_hot,
+1.38 % at ss_cold and -2.30 % at ff_hot_low). The spread over the corners, about 3.7 %, stays. It follows the
cell's lag at 1 MHz, which is still open.

Lag and DC gain of a cell in place
----------------------------------

Two of the design review's own rows stay unmet: the lag of a cell in place at 1 MHz (within ±0.1 deg) and the DC
gain of node 1 (at least 60 dB). Both move the ladder's response only a little, so the specification's rows
hold (edge -1.52 to +1.38 %, ripple 0.57 dB or less, in the signoff run of 27f58b7 with the extracted gm_cell).
Three attempts at each are on record.

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt
     - Result
   * - cell_phase
     - Cancelling capacitors moved from the outputs to the held drains and centred at 112 fF (Lag of the gm_cell
       in the ladder)
     - ladder ripple back to 0.50 dB at tt, lag still spread over the corners (schematic)
   * - cell_phase
     - Cross capacitors recentred on the extracted cell with the 150 fF compensation (Assistant margin at ff_cold)
     - -0.200 deg (ff_cold) to +0.168 deg (ss_hot), extracted gm_cell, .ci/run of 27f58b7
   * - cell_phase
     - Larger assistant tail for a faster assistant loop
     - spread narrowed only to 0.24 deg on the schematic, so the change was not kept
   * - cell_gain
     - Loads 72/3 with 160/4 cascodes (Common mode and DC gain of the gm_cell)
     - from 46 to 56 dB at the hot corners up to 59.7 dB at ss_hot (extracted, .ci/run of 27f58b7)
   * - cell_gain
     - Low-threshold loads
     - lower gain, from their output conductance
   * - cell_gain
     - Loads widened to 90/5 (Common-mode feed-forward slowed by the loads)
     - the feed-forward pole fell until the common mode of nodes 1 and 2 oscillated, so 72/3 was restored

The lag comes from the triode pair's gate-drain capacitance, which changes with Vtune over a 3.5 to 1 range,
while the cancelling capacitor is fixed, so one value can centre the lag but not hold it within ±0.1 deg at
both ends of the range. The DC gain is bound by the PMOS loads, which must hold two saturation voltages in the
0.52 V left between vdd and the output at 1.62 V, and a longer or wider load slows the common-mode feed-forward
that keeps the ladder stable. Both rows stay printed as unmet with these figures.

Crossings
---------

`make crossings` runs each block's shortest bench in crossings/achora.toml, outside CI, at slow and cold
(ss_cold), fast and hot at 1.62 V (ff_hot_low), and passives against transistors (ss at 1.62 V with res and
cap low, at 0 and 85 C; ff at 1.98 V with res and cap high, at 0 and 85 C). The figures below are from that
run on commit f0711f7 (extracted gm_cell in all nine places, other blocks schematic), read from
build/crossings/blocks.log and build/crossings/ramp.log once both groups had run to their end.

.. list-table::
   :header-rows: 1

   * - Corner
     - cal code, edge (%)
     - THD (dBc), atten. (dB)
     - gm_loops assist_pm, 30 samples (deg)
     - dc_gain (dB), lag (deg)
     - startup settle (us), ringing (%)
     - buffer pm (deg)
   * - ss_cold
     - 31, +1.38
     - -60.9, 29.72
     - 52.5, 51.6 to 53.0
     - 65.1, -0.014
     - 4.27, 0.8
     - 79.1
   * - ff_hot_low
     - 35, -2.30
     - -65.7, 30.99
     - 54.6, 53.5 to 55.8
     - 57.6, -0.135
     - 3.41, 0.3
     - 76.7
   * - ss_passive_low_cold
     - 17, -0.27
     - -65.2, 30.55
     - 51.5, 49.0 to 52.3
     - 63.5, -0.249
     - 3.95, 3.9
     - 77.0
   * - ss_passive_low_hot
     - 39, -1.50
     - -67.6, 30.72
     - 54.8, 53.8 to 55.9
     - 59.2, -0.144
     - 3.84, 0.2
     - 76.6
   * - ff_passive_high_cold
     - 26, -0.94
     - -67.5, 30.39
     - 52.5, 51.7 to 52.8
     - 67.9, +0.002
     - 3.37, 0.2
     - 79.1
   * - ff_passive_high_hot
     - 49, -1.28
     - -75.2, 30.19
     - 52.0, 51.3 to 52.6
     - 66.9, +0.167
     - 4.06, 0.2
     - 79.4

Every row of the specification that these benches measure holds at every crossing (offset and idle current
were not run there), and enable_cycles stays at 14.1 or less. The
comparator decides both signs of 0.35 mV in 1.16 ns or less, the switches stay at 6.19 kOhm or less with a
precharge residue of 0.19 mV or less (ff with passives high), and master_trial decides the right sign at both
ends of the range at every crossing (its crossing error is in the table below). Two of the design review's
own rows, both already open at the five corners, miss at crossings: the DC gain of node 1 is 57.6 dB at
ff_hot_low and 59.2 dB at ss_passive_low_hot against the plan's 60 dB, and the lag of a cell in place reaches
-0.249 deg at ss_passive_low_cold. The calibrated edge, which both of them move, stays within -2.30 to +1.38 %.

The master trial and the slow ramp of the same run read as follows. k_error_pct is the trial's crossing against
Gm T / (2 C_eff) = 1, with the small-signal Gm of the crossing Vtune. The ramp brings the supply up in 100 us
with the code and park pins following it, and the input common mode steps by 100 mV 30 us after the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - master_trial k_error (%), Vtune at the crossing (mV)
     - startup_ramp settle after the ramp (us), ringing (%)
   * - tt
     - not run at the crossings (+0.27 in the signoff run of 27f58b7)
     - 0, 0.31
   * - ss_cold
     - +0.18, 154.8
     - 0, 0.80
   * - ff_hot_low
     - +0.03, 169.3
     - 0, 0.33
   * - ss_passive_low_cold
     - +0.32, 117.7
     - 0, 3.90
   * - ss_passive_low_hot
     - +0.02, 181.4
     - 0, 0.22
   * - ff_passive_high_cold
     - +0.20, 141.1
     - 0, 0.22
   * - ff_passive_high_hot
     - +0.07, 219.8
     - 0, 0.21

Every node reaches its operating point before the 100 us ramp ends, at every corner of the ramp, so the slow
ramp with the pins following the supply raises no start-up fault (C5 of the design review). The master trial
gives the right decision at both ends of the range everywhere, but its crossing error is +0.32 % at
ss_passive_low_cold against the design review's 0.3 % (DR5), a miss of 0.02 %. The error grows as the
crossing Vtune falls and as the temperature falls (+0.02 % at 181 mV and 85 C, +0.32 % at 118 mV and 0 C).
It moves the calibrated edge by the same fraction, and the cal bench's edge at that crossing is -0.27 %. The
case stays a row of crossings/achora.toml (crossing_master_crossing) and is listed in signoff/pending
(crossings_master).

A first look at its cause ran master_trial at ss_passive_low_cold with the calibration step halved to 0.1 V
(vstepp 1.05 V, vstepn 0.95 V, the capacitance taken over the halved range), on a scratch copy of the bench.
The crossing Vtune rose from 117.7 to 118.2 mV, so the trial loses a fixed charge of about 0.45 % of the 0.2 V
step rather than compressing at large signal, which would have lowered the crossing with the smaller step.
The effective capacitance read 0.5 % higher over the halved range, which is as large as the miss, so the
decomposition is approximate. A charge lost at the window edges or by the output switches is the likely
cause, and it has not been separated further. A trim of C_m cannot mend it, because k_error_pct is the ratio of
the trial's integration to Gm T / (2 C_eff), and a larger C_m raises the Gm at the crossing and C_eff alike. The
mend lies in the switches or the window edges of cal_switch, which were not changed.

The second calibration after done ended one code away from the first at ff_hot (35 against 36, signoff run of
commit 27f58b7), because that corner's trial sits on a threshold between two codes. Both codes are valid
results of the search.

Model
-----

achora/model.py describes the calibrated filter at one corner. The ladder is solved as four differential
nodes (the filter input and nodes 1 to 3), with i = (ip - in)/2 and v = vp - vn. Each gm_cell is a two-port
stamped with its wiring (straight or crossed) into the nodal matrix:

.. list-table::
   :header-rows: 1

   * - Term
     - Form
     - Taken from
   * - forward, y21
     - Gm/2 + jw Cf
     - Gm at 1 kHz, Cf (lag and feedthrough) at 1 MHz
   * - input, y11
     - Gi + jw Ci
     - 1 kHz and 1 MHz
   * - reverse, y12
     - Gr + jw Cr
     - 1 kHz and 1 MHz
   * - output, y22
     - Go + jw Co
     - 1 kHz and 1 MHz

Each node adds the capacitors of netlist/filter.spice, a floating unit whole and a unit or wire estimate to
vss a quarter, because both sides carry one. Node 3 adds half of each 0.5 pF load, and the input node is
driven through the DAC's 1 kOhm a side. With ideal cells and the prototype's C = g Gm/(4 pi fp) the ladder is
the 0.5 dB Chebyshev prototype (tests/test_model.py).

The master trial ends at V (k - 1) plus the residue V_res that the precharge release leaves on the plates,
with k = Gm T/(2 C_eff) and V = 0.2 V. The parked cell side shares its charge with the plates as the crossed
window opens, so with C the plates' differential capacitance and c the cell side's,
C_eff = 2 (C^2 - c^2)/(2 C + c). The search keeps a trial bit while Gm at that code lies below
2 C_eff k_th/T, where k_th = 1 + (V_os - V_res)/V and V_os is the comparator's offset. Because C_m is built
sqrt(r) larger, the code is the nearest one. The model's C_eff at tt, 4.546 pF, lies within 0.2 % of
master_trial's ceff_pf of 4.537 pF (.ci/run of 27f58b7).

The code step residual is the edge at the code against the edge with Gm at the centre of that code's step,
and the output-conductance residual the edge with Go against the edge without it. The random residual comes
from 2000 draws seeded by SIGNOFF_SEED: the Gm of the master cell and of each ladder cell (the assistant
offsets enter through Gm = K (Vtune + Vos)), the MIM ratio of C_m and of each ladder node, the comparator's
offset and the offset of the tune DAC with its buffer. Each draw runs the search and solves the ladder.
residual_3sigma_pct is three times the sigma of the calibrated edge over the draws, and code_sigma the sigma
of the code.

Output noise is a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent
in transient. Each cell's output noise current is injected into its node and reaches the output through the
ladder's transfer impedance, with the cells uncorrelated. noise_uvrms integrates the differential output from
10 kHz to 1 MHz at zero input. The source resistors and the references' resistors are left out, because
their noise is the bench's. Noise on the Vtune line moves every Gm together and gives no output at zero
input, so it is given apart as tune_line_noise_uvrms, the sidebands that it puts on a 0.4 Vpp, 200 kHz tone
through -f dH/df.

Parameters
~~~~~~~~~~

benches/model.py measures every parameter at the corner it runs at, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and writes them to model_parameters.json in its run folder, which the model reads back. A
missing or garbled file stops the bench.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Simulation
   * - y11, y12, y21, y22 of gm_cell at 24 Vtune levels from 0.075 to 0.305 V
     - benches/model_cell.sp, AC with the ports held by ammeters and driven in turn
   * - one MIM unit of each size (the ladder's, C_m's and those in gm_cell), and every MIM term again at the
       far end of the kit's MIM
     - a units deck written by benches/model.py, and a second run of the cell, the master's AC and one
       range_unit under a copy of the header with the far end's MIM parameters (MIM and transistors in the
       model, below)
   * - Vtune at each of the 64 codes
     - operating points of bias, tune_dac and dac_buffer, code by pins
   * - plate and cell-side capacitance of the master, precharge residue
     - benches/model_master.sp, AC into capp and capn and into the cell side with precharge and park on, at
       the middle of the trial's range, then a transient of the precharge release
   * - Gm sigma of a cell, MIM unit sigma, comparator offset sigma, tune DAC offset sigma
     - one run at the code's Vtune with the kit's mismatch on, 16 cells, 16 units, 8 comparators and 8 tune
       DACs with buffers, each instance its own draw. The comparator's offset is the preamplifier's output
       offset over its gain, so the latch's own offset is left out.
   * - output noise current of a cell, noise on the Vtune line
     - benches/model_noise.sp, .noise with the sparse solver (KLU breaks .noise), the cell loaded by noiseless
       1 kOhm resistors and its own output admittance taken out, and tune_dac, dac_buffer and bias driving the
       nine cells' Vtune inputs

The poly resistors make noise: the DAC output's density at 10 kHz is 0.96 to 0.98 of sqrt(4kT Re Z) at every
corner run (dac_noise_ratio), and the bench fails outside 0.5 to 2.

Results
~~~~~~~

The bench then runs the filter on transistors at the model's code, entered by pins, and compares the two
edges. The figures below are from `signoff sim signoff/achora.toml model --corner X` on commit 3d98080,
with the extracted gm_cell and the other blocks on the schematic. Edges are errors against 1.0 MHz. The cal
code is that of the .ci/run of 27f58b7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cal code
     - Model code
     - Predicted edge (%)
     - Transistor edge at the model's code (%)
     - edge_match_pct
     - Edge three sigma (%)
     - Code sigma
     - Output noise, .noise estimate (uVrms)
     - Vtune line on a 0.4 Vpp tone (uVrms)
   * - tt
     - 29
     - 30
     - -0.16
     - +0.41
     - -0.57
     - 2.23
     - 1.41
     - 195
     - 37.4
   * - ss_cold
     - 31
     - 31
     - +0.72
     - +1.38
     - -0.65
     - 2.11
     - 1.34
     - 161
     - 34.4
   * - ss_hot
     - 53
     - 54
     - +0.29
     - +0.64
     - -0.35
     - 1.81
     - 0.91
     - 154
     - 24.5
   * - ff_cold
     - 13
     - 14
     - +0.21
     - +0.71
     - -0.50
     - 2.48
     - 1.91
     - 242
     - 48.0
   * - ff_hot
     - 36
     - 36
     - -1.22
     - -1.01
     - -0.21
     - 2.10
     - 1.23
     - 231
     - 36.5

The model's code equals the cal bench's at ss_cold and ff_hot and is one above it at tt, ss_hot and ff_cold,
where the transistors' edge at the model's code stays within +0.41 to +0.71 %. The cause was not isolated.
The model leaves out the charge of the window and park switches and the timing of the windows, which
master_trial measures as k_error_pct (+0.27 % at tt, 27f58b7).

The comparison with `make mismatch_cal` (8 samples a corner, commit f0711f7) is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code sigma, model
     - Code sigma, 8 samples
     - Edge three sigma, model (%)
     - Edge three sigma, 8 samples (%)
   * - ss_hot
     - 0.91
     - 0.83
     - 1.81
     - 2.55
   * - ff_cold
     - 1.91
     - 1.81
     - 2.48
     - 3.84

The code spread agrees. It comes mostly from the tune DAC and buffer offset (4.0 mV sigma at every corner),
which moves the master and the filter together and so hardly moves the edge. The model's edge spread is 29 to
35 % below the samples' at both corners, so the edge residual does not agree. With 8 samples the 95 %
interval of a sigma runs from about 0.66 to 2.0 times the figure. The ss_hot figure lies inside it and the
ff_cold figure just below it. The model leaves out the mismatch of the cells' lag and output conductance and
the latch's offset, which may account for part of the difference. This was not run further.

Output noise misses the stretch limit of 150 uVrms at every corner run, from 154 uVrms at ss_hot to
242 uVrms at ff_cold (a .noise estimate). A cell's differential output noise current, (ip - in)/2, is about
2.3 pA/rtHz at 1 MHz at tt.
A breakdown by device was not run, because the extracted cell renumbers its devices.

Failures met while building the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first master run read 1.18 pF on the cell side, against about 0.2 pF a side in master_trial. The
references' 1 pF capacitors, seen through the park switches and their 1 kOhm resistors, appeared as
capacitance. The bench now shorts the reference resistors for the AC, so that the switches leave only a real
part.

The first ladder counted a unit to vss as half of its capacitance, twice the right weight, and put the model's
edge 12.7 % below the transistors' at tt. Each side carries its own unit, so a unit counts a quarter.

`ac lin 2 1k 1meg` gave one point, not two, and the cell's 1 MHz terms failed. The deck now uses
`ac dec 1 1k 1meg` and reads the first and fourth points.

The first Monte Carlo drew only the cells, capacitors and comparator, and gave a code sigma of 0.50 at ff_cold
against 1.81 for the samples. Eight tune DACs with buffers in the mismatch run showed 4.0 mV of Vtune sigma,
about two codes at ff_cold, and the model now draws it.

Both ranges and the two gaps of the first model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model solves both ranges from one parameter file. Each node's bank is a unit to vss through its switch's
on-resistance in the first range and the measured off residual in the second. The bench measures one
range_unit on and off at its corner in a deck of its own, and the cell at 2 MHz as well as 1 MHz (Cells
characterised at one frequency, under Second range). The calibrated code is the same in both ranges, and the
Monte Carlo uses the same draws in both. The bench runs a second AC on transistors with the banks off and
prints edge_match_2mhz_pct, predicted_edge_2mhz_pct, residual_3sigma_2mhz_pct and, for each range, the predicted
edge with its three-sigma residual (predicted_3sigma_pct, predicted_3sigma_2mhz_pct), the one of edge plus and
minus three sigma that lies further from zero.

The first model's code was one above the cal bench's at tt, ss_hot and ff_cold. Its threshold came from C_eff
and the precharge residue, which sat +0.77 % above the trial's own crossing at ss_hot and -0.27 to +0.30 %
from it elsewhere. The model now takes the threshold from two master trial transients of its own (the old
figure is still printed), and its codes match the cal bench's at ss_cold, ss_hot and ff_hot. They stay one
above at tt (30 against 29) and ff_cold (14 against 13). The model's tt crossing agrees with master_trial's
k_error of +0.27 %, and vtune_match_mv is 0 at every corner, so the cal bench would need an effective
threshold 0.49 % (tt) and 0.18 % (ff_cold) below a trial driven by piecewise-linear sources. The cause lies in
the cal transient (the windows driven through the logic and the kit buffers, or Vtune settling from the
buffer) and was not separated. The next run would print the cal transient's window widths and Vtune during a
trial.

The first model's edge spread under mismatch was about a third below the mismatch_cal samples. It left out
three sources, which it now draws:

* the master's own trial: eight masters running one trial each show a trial sigma about 1.45 times the
  cell's Gm sigma (0.54 against 0.36 % at tt, 0.73 against 0.49 % at ff_cold), which takes in the switches'
  charge, C_m and the cell side;
* each cell's lag, 2.0 to 3.9 fF sigma of forward capacitance at 1 MHz, the largest added source in the second
  range;
* each cell's output conductance.

The first range's three sigma is now 2.07 % at ss_hot and 3.05 % at ff_cold against 2.55 and 3.84 % for the
8 samples of make mismatch_cal (the first model gave 1.81 and 2.48 %). Both now lie inside the 95 % interval of
an 8-sample sigma.

The design review's two mends for the second range's spread were solved in the model with the chosen counts
(model bench at the five corners, extracted gm_cell). C_m carrying 14 % of cell-like capacitance narrows the
second range's spread without rounding only from 4.44 to 4.14 points (first range 2.43 to 2.46) and leaves
every rounded edge where it was, because the cells' capacitance (198 to 233 fF over the corners) partly
follows the MIM's (180 to 234 fF). It was not built. Holding the cell's lag at its tt value at every corner
gives 3.88 points in the second range (2.30 with both mends), and is the only one that makes room for 5 %
with three sigma. The cell's forward capacitance at 1 MHz is -4.32 fF at tt, -2.54 at ss_cold, +9.56 at
ss_hot, -8.63 at ff_cold and -2.87 at ff_hot, so the fixed 147 fF cross capacitors over-cancel by about
14 fF at ss_hot and cancel 4 fF too little at ff_cold. A cancelling element must track the triode pair's
gate-drain capacitance by that much. It was not built (Lag and DC gain of a cell in place).

Logic
-----

The sequencer and SAR register (rtl/sar.sv) are checked in Icarus by a self-checking testbench (rtl/sar_tb.sv)
and are taken through the kit's stock OpenROAD flow (ORFS) by scripts/sar_flow.py. Both run as command benches of
signoff/achora.toml with no analog corner (sar_bench and sar_flow).

For the second range the logic gained the range2 input and the bank_on output. bank_on is high while range2 is
low, while rst_n is low, and through a bank hold of 48 rising clock edges after release in either mode, counted
by a 6-bit counter of its own, and otherwise follows range2 combinationally. With range2 high it falls one
clock-to-output delay after the 48th rising edge. The bench found no fault in it.

For the bank driver the logic gained bank_slow, which tells the driver to close the switches on its slow
path. range2 passes two flops, and the second flop takes its sample only once the hold is over, so that a fall
of range2 during the hold (even in its last cycle) leaves the banks on the hard path. After the hold, bank_slow
is high while the synchronised range2 is high and for 2048 cycles (512 us) after it falls; bank_on still follows
range2 at once, so a change to the first range finds bank_slow already high. bank_slow leaves a flop of its own,
because a decode of the 12-bit counter could glitch low in gates while the line ramps and fire the hard
pull-up. A reset clears it at once. At a power-up in the second range bank_slow rises one edge after bank_on
falls, which changes nothing at the driver, whose pull-down wins while bank_on is low.

The first cut of this logic failed two ways, both shown by the extended bench (648 failures on it): a fall of
range2 in the hold's last cycle still reached the synchroniser and held bank_slow high for 2049 cycles without
a change of range, and bank_slow was decoded from the counter. Both were mended as above. The bench now checks
bank_on and bank_slow against a model written from the rule at every edge and mid-period: power-up in each
range, a change to the first range during a search (the slow path ends exactly 2050 edges after it), changes
to the second range during the count and in its last cycle, resets at eight points of the count, falls of
range2 during the hold, short pulses of range2, and pin mode. sar_bench: 263 searches, 271 range changes, 23
slow closes, 3 hard closes, 5 slow ends, 0 failures and 0 unknown outputs; the flow on the same RTL: setup slack
71.543 ns, hold slack 0.094 ns, no route violations (sar_bench and sar_flow of commit 246e8a8). The planted
fault bank_slow_held_low (bank_slow never rises) gave 69781 failures.

Testbench
~~~~~~~~~

The testbench models the master and the comparator behaviourally. The trial code's Gm grows by r = 1.020 a code,
and the master's capacitor is sized for √r times the target's Gm. The plates are precharged to -0.2 V while pre
is high, and each window adds k·0.2 V times its measured share of the period, with the sign of the input that
sel_pos or sel_neg selects and the second window crossed. A window that is missing, misplaced or wrongly signed
therefore moves the decision. The comparator decides on the rising edge of the strobe and its latch output follows
2 ns later. An exact tie is read high or low, as the case asks.

.. list-table::
   :header-rows: 1

   * - Case
     - Searches
     - Expected code
   * - every target code from 0 to 63
     - 64
     - the target
   * - target exactly on the threshold between n and n + 1 (n = 0 to 62), tie read high and read low
     - 126
     - n and n + 1
   * - targets 20.3, 20.7, 0.49, 62.51, -2 and 66
     - 6
     - 20, 21, 0, 63, 0, 63
   * - reset at an arbitrary point of bit 4, then a search to 13
     - 1
     - 13
   * - reset while the first window of bit 2 is open, then a search to 58
     - 1
     - 58
   * - every target code again with range2 high, the threshold cases alternating the ranges
     - 64
     - the target
   * - reset during the bank hold with range2 high, then a search to 30
     - 1
     - 30
   * - pin mode, powered up in the second range, range2 changed during and after the bank hold
     - 0
     - code_in

In the middle of every half period the testbench compares pre, win_s, win_c, park, strobe, sel_pos, sel_neg,
done, en_cal and code with the sequence counted in rising edges from reset release. Bit i (from bit 5) starts at
edge 17 + 13·i. pre is high from the falling edge of its step 6 to that of step 8, win_s is the high phase of step
9, park holds for one period, win_c is the low phase of step 10, the strobe is the high phase of step 11 and the
register takes the decision at step 12. The testbench also counts one precharge, one of each window and one
strobe in every bit, checks their order from the pulses themselves, and checks the final code and that done rises
at edge 95. In pin mode (cal_en low) the code must follow code_in with every control idle. Every mismatch adds
to failures.

bank_on is compared with !range2 || !rst_n || (edges since release < 48) 10 ps after every change of
bank_on, range2 or rst_n, after every rising clock edge and in the middle of every half period. Every fall of
bank_on must come at the 48th rising edge after release with range2 high, or as range2 rises after the hold,
and the count of hold-end falls must equal the hold ends that had range2 high. range2 is changed during reset,
during the hold, in the windows and strobe of bit 5 and of later bits, after done and in pin mode, and 1 ps
after each change bank_on must follow the rule while the other 15 outputs stay where they were.

For the reset test, reset is unknown for the first 20 ns and then asserted, and comp is unknown until the first
strobe. From the first assertion of reset on, every change of the 16 output bits is checked 10 ps later, and
unknown_outputs counts the output bits ever seen at X or Z. Each reset also checks the reset values 1 ns after it
is asserted (code 100000 with cal_en high, park and bank_on high, every other control low).

The testbench writes a SAR log with one line per decision:

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - search
     - count of reset releases
   * - target
     - target code of the behavioural master
   * - bit
     - bit under trial, 5 to 0
   * - trial
     - code during the trial
   * - comp
     - comparator result that the register reads
   * - kept
     - the bit in the logic's code after the register edge

achora/sarlog.py reads the log, rejects one that is missing, garbled or out of order, and lists every decision
whose kept value is not the inverse of its comparator result, because a high result must clear the bit.
scripts/sar_bench.py adds those decisions to the testbench's failures. tests/test_sarlog.py reads a correct log, a
log with the decision of bit 4 inverted (tests/cases/), and garbled and missing logs.

`signoff sim signoff/achora.toml sar_bench` on commit 39f99d2 gave failures = 0 and unknown_outputs = 0 over 198
searches and 1192 logged decisions, in 5 s.

Eight single edits of rtl/sar.sv were run through the testbench on scratch copies, outside CI, before the planted
fault was chosen. Each one failed:

.. list-table::
   :header-rows: 1

   * - Edit
     - Testbench failures
     - Log contradictions
   * - comparator polarity inverted
     - 28606
     - 1192
   * - decision of bit 2 inverted
     - 13068
     - 198
   * - strobe one period early
     - 5164
     - 0
   * - done one period late
     - 990
     - 0
   * - pre without a reset value
     - 6 (unknown_outputs 1)
     - 0
   * - park from win_s alone
     - 1192
     - 0
   * - precharge of one period
     - 2388
     - 0
   * - wake-up of 15 cycles
     - 30421
     - 0

The planted fault tests/faults/comparator_polarity_inverted.patch, applied to a copy of commit 39f99d2, gave
failures = 29798 from scripts/sar_bench.py (the first edit above plus its log contradictions).

With the bank logic, `signoff sim signoff/achora.toml sar_bench` gave failures = 0 and unknown_outputs = 0 over
263 searches, 225 changes of range2 and 134 hold-end falls of bank_on (working tree before the commit that
adds the bank hold of 48 cycles; the CI run in the README repeats it). Ten edits of the bank logic were run
through the testbench on scratch copies, outside CI, while the hold was still the 16 wake cycles. Each one
failed:

.. list-table::
   :header-rows: 1

   * - Edit
     - Testbench failures
   * - hold counter stops one edge early
     - 33961
   * - bank_on falls one edge early
     - 676
   * - bank_on falls one edge late
     - 33961
   * - bank_on without the hold term
     - 6627
   * - hold counter wraps
     - 33424
   * - hold counts only with cal_en high
     - 103
   * - range2 inverted
     - 67490
   * - hold counter without reset
     - 40459 (unknown_outputs 1)
   * - range2 registered
     - 70
   * - comparator, windows or pin-mode code depending on range2
     - 8778, 472, 38

The !rst_n term of bank_on repeats the counter's asynchronous reset and only saves the reset-to-output delay,
which the zero-delay testbench cannot see.

Flow
~~~~

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - platform, front end
     - sky130hd, read_slang
   * - clock
     - clk, 250 ns
   * - CORNERS
     - slow (sky130_fd_sc_hd__ss_100C_1v60), fast (sky130_fd_sc_hd__ff_n40C_1v95)
   * - derate
     - 0.95 early, 1.05 late
   * - generated clocks
     - win_s, win_c (inverted), strobe and park, each combinational from clk on its port
   * - input delay
     - comp 125 ns, rst_n, cal_en, code_in and range2 50 ns, minimum 0
   * - output delay
     - code, done, en_cal, sel_pos, sel_neg, pre and bank_on 50 ns, minimum 0, 20 fF load
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.55
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
   * - repair after the tree
     - SKIP_CTS_REPAIR_TIMING = 1, then flow/post_cts.tcl sources the SDC with propagated clocks and repairs
   * - NUM_CORES
     - 2

The slow Liberty is at 1.60 V and 100 C and the fast one at 1.95 V and -40 C, so they enclose the specified 1.62
to 1.98 V and 0 to 85 C. comp is read half a period after the strobe sets the comparator's latch, hence its
larger input delay. The slacks are the worst of both corners in the flow's final report (6_report.json), and
route_violations is the detailed router's DRC count plus the nets with antenna violations (5_2_route.json).

`signoff sim signoff/achora.toml sar_flow` on commit 39f99d2 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - setup_slack_ns
     - 70.454
     - cal_en, 50 ns input delay, to the falling-edge register of pre (slow)
   * - hold_slack_ns
     - 0.103
     - rst_n removal at the asynchronous reset of trial[4] (fast)
   * - route_violations
     - 0
     - 0 DRC errors, 0 antenna nets

The block holds 20 registers in 360 instances (2854 um2 of cells on a 6952 um2 die). The flow took 4.1 minutes
of wall time and 5.3 minutes of CPU on 2 cores.

Clock gates of the windows after the clock tree
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA infers no clock gating check on the gates of win_s, win_c and strobe, so the first flow run left them
untimed. The clock tree builder balanced the gates' branch against the registers with four delay buffers, so on
its final database the enables reached the gates before the clock edge that should close them, by 0.14 to 0.16 ns
(slow) and 0.10 ns (fast) for win_s and the strobe and by 0.02 and 0.05 ns for win_c. A rising en_s could then pass a
short pulse of win_s at the falling edge before the window, and win_s closed on its enable instead of on the
clock edge. flow/sar.sdc now finds each gate behind its output port and puts data checks between the gate's clock
pin and its enable: the enable must change after the closing edge (a hold check on the same edge, hence the
multicycle of -1 on hold) and settle before the opening edge. The flow's hold repair then delays the enables, and
the final margins are 0.23 ns (fast) and 0.91 ns (slow), inside the hold figure above.

Second range
------------

The second range halves each ladder node's differential capacitance on the same cells, the same Vtune and the
same master. Each node is F floating units, G units a side to vss and a bank of N range_unit cells a side,
every unit 9.97 um. A range_unit is one MIM unit from the node to a bottom plate that a 2/0.15 nfet_01v8 ties
to vss while bank_on is high (the first range). In the second range the plate floats and the unit leaves only
its plate's and the switch junction's capacitance in series, 4.6 to 5.1 fF (range_unit bench at the five
corners, schematic, with a 3 fF wire estimate on the plate).

.. list-table::
   :header-rows: 1

   * - Node
     - F
     - G a side
     - N a side
     - First range, units
     - Second range, units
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

The first range keeps the node capacitance of the first cut. The second range's F + G/2 moves in half-unit
steps, about 5 % of a node, and the counts were chosen in the model over 50 combinations so that the second
range's calibrated edge is centred on its own spread over the five corners. With the first counts (6, 5, 24;
3, 5, 16; 4, 6, 23) the model put the second range at +1.4 to +6.2 %, because the cells' own ports and the
off residuals are a larger share of a node than estimated.

Results
~~~~~~~

With the banks as built, the calibrated edge of the second range is -1.79 % (tt), +1.71 % (ss_cold), -2.76 %
(ss_hot), -2.51 % (ff_cold) and -2.60 % (ff_hot), and the first range's is -1.95 % (tt) to +0.89 % (ss_cold), at
the same codes in both calibrations (.ci/run of 5b71e79, extracted gm_cell, other blocks on the schematic).
The second range keeps 29.7 dB or more at 6 MHz and 0.72 dB or less of ripple, and its THD at 400 kHz is
-51.6 dBc at ss_hot. The model's mean of 2000 draws plus or minus three sigma reaches -3.69 % (ff_hot) in the first
range and +4.92 % (ss_cold) and -4.80 % (ss_hot) in the second (model_residual, same run).

Mismatch samples in both ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make mismatch_cal` on the design of 5b71e79 (working tree, documents only changed) ran the cal bench on 8 fixed-seed mismatch samples at
ss_hot and ff_cold, each sample calibrating in the first range and again, after the second reset, in the
second (extracted gm_cell, other blocks on the schematic). Every sample calibrated in 95 cycles, with the same
code in both calibrations and enable_cycles of 14.2 or less.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - First range edge (%)
     - Second range edge (%)
     - Samples' mean ± 3 sigma, first / second (%)
     - Model's mean ± 3 sigma, first / second (%)
   * - ss_hot
     - 52 to 54 (sigma 0.93)
     - -3.12 to -0.65
     - -4.30 to -1.62
     - -4.44 / -5.35
     - -3.52 / -4.80
   * - ff_cold
     - 12 to 16 (sigma 1.60)
     - -3.03 to +0.79
     - -3.57 to +0.23
     - -5.24 / -6.27
     - -3.41 / -4.31

No sample lies outside 5 % in either range. The samples' three sigma (2.68 and 2.53 % at ss_hot, 4.47 and
4.68 % at ff_cold) lies above the model's (2.07 and 2.32 %, 3.05 and 3.33 %, model_residual of the .ci/run of
5b71e79), by 1.1 to 1.5 times. With 8 samples the 95 % interval of a sigma runs from about 0.66 to 2.0 times the
figure, so both lie inside it, but the samples' own envelope passes 5 % at ff_cold in both ranges and at ss_hot
in the second. The model's envelope rows therefore do not show that 5 % holds at three sigma. This stays open in
signoff/pending (mismatch_envelope).

Units of 9.97 um
~~~~~~~~~~~~~~~~

The model's second range with the chosen counts and 9.955 um units reached +5.17 % at ss_cold and -4.58 % at
ss_hot as the mean of its mismatch draws plus or minus three sigma, each draw rounding to its own code
(model bench of the signoff run at 23:54 on the working tree, extracted gm_cell; the bench first added three
sigma to the nominal code's edge, which read +4.93 and -4.88 %). Every ladder unit, the range_unit's
included, is now 9.97 um, which moves both ranges about 0.3 % down and centres that envelope between the two
slow corners: +4.92 % at ss_cold (model_residual bench at ss_cold, 9.97 um). The counts' half-unit steps are
too coarse for this, and the calibrated edges without mismatch stay within 3 % (cal at ss_hot with 9.97 um:
-1.68 % in the first range and -2.76 % in the second).

Cells characterised at one frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cell's y-parameters taken at 1 MHz only, the model's edge in the second range was 3.5 % below the
transistors' at tt (first range -0.57 %). The assistant loop makes the cell's lag grow faster than frequency
(-2.8, -4.3, -6.8 and -10.4 fF of forward capacitance at 0.5, 1, 1.5 and 2 MHz at tt), and the real part of
y21 rises 1.2 % by 2 MHz. The model bench now measures every term at 2 MHz as well, and the model lets
conductances follow f^2 from 1 kHz and capacitances f^2 from 1 MHz, which fits each term's change within 1 %.
The edge match is within ±0.72 % in both ranges.

Bank hold after reset
~~~~~~~~~~~~~~~~~~~~~

bank_on was first held high through the 16 wake cycles after reset release, so that the floating plates leave
reset at 0 V. With reset released at the end of a 1 us supply ramp, the ladder's common mode is still settling
then (output common mode 0.79 V at ss_hot and 0.97 V at tt, 4 us after the ramp). The floating plates follow
the nodes up, and the change to the first range grounds them again. The output common mode fell by 127 mV at
ss_cold and by 106 mV at ss_hot against the ±50 mV of range_change (startup bench, extracted gm_cell). The
first range's power-up settles within 1 mV 6 to 8 us after the ramp at the slow corners. The logic now holds
bank_on for 48 cycles (12 us) after release with a counter of its own, so calibration still starts after 16
cycles. A deck with only the release moved to 32 cycles gave -11.3 mV at ss_cold and -1.5 mV at ss_hot, 64
cycles gave -11.3 mV at ss_cold and 48 cycles -1.5 mV at ss_hot (startup, extracted gm_cell). The release
itself kicks the nodes by the switches' charge, so the second range's start-up settles within 1 mV about
0.4 us after the hold ends (13.4 us from the start of the ramp at ss_hot, against 20 us).

bank_on's kit buffer
~~~~~~~~~~~~~~~~~~~~

bank_on first reached the gates through a sky130_fd_sc_hd__buf_4. signoff supplies to a command bench only the
kit cells that the listed cells' schematics use, so the cal bench stopped with an unknown subcircuit. The
gates are static and take about 0.6 pF with their wiring, which a buf_2 drives in a few nanoseconds, so the
top now uses buf_2 like the other logic outputs.

CI time
~~~~~~~

The second range added a second AC to the cal, pins and model benches, a second power-up to startup, a second
pass to gm_loops and the range_unit bench. A signoff run of the working tree before the changes below took 44
minutes (rows 1492 s, faults 1111 s). Its faults were the long part: a fault reruns its row's bench at every
corner two at a time, and the model bench, whose fault moves a figure of the model, took about 8 minutes a
corner. The changes, none of which drops a check:

* the model bench was split in two. The bench model measures the cell, the DAC, the master, a range_unit and
  the noise, and compares the edge with the transistors' in both ranges (about 1.2 minutes a corner). The bench
  model_residual measures the mismatch and runs the Monte Carlo of both ranges, and carries the rows on the
  edge with three sigma. The model's fault now reruns only the first;
* the eight-master mismatch run uses a 1 ns step instead of 0.2 ns. At tt every master's end voltage moved by
  about 50 uV alike and their spread, which is all the model takes, by under 1 %, at a third of the time;
* the offset bench reads the operating point instead of a 10 us transient. Pin mode holds no latch that the
  output depends on, and the offsets agreed to five digits (tt and ss_cold, 3 samples each);
* the first power-up of startup steps the common mode at 20 us and ends at 30 us instead of 30 and 45 us
  (first range settled within 8 us at every corner), and idle averages the supply from 10 to 15 us, one period of
  its tone, instead of 10 to 20 us;
* the cal bench's first THD record is one period of 200 kHz (30 to 35 us) instead of two, so that both
  calibrations and their tones fit in 70 us.

`.ci/run` on a clean clone of 5b71e79 then took 1644 s on 8 cores (rows 1369 s, faults 208 s).

Margin of the second range, the MIM and noise
---------------------------------------------

The second range met every row at the five corners with the 124 banks, but left little margin for mismatch
and for the MIM varying apart from the transistors. Its calibrated edge spanned -2.76 % (ss_hot) to +1.71 %
(ss_cold) in the .ci/run of 5b71e79, and the cal bench of crossings/achora.toml on 085ed05 (extracted gm_cell,
other blocks schematic) read, in the first and second range, -2.74 and -4.15 % at ff_hot_low, -1.95 and
-3.30 % at ss_passive_low_hot (code 39), -1.75 and -1.84 % at ff_passive_high_hot, -0.71 and -1.49 % at
ss_passive_low_cold and -1.37 and -0.49 % at ff_passive_high_cold. The model now splits its MIM from its
transistor capacitance and predicts the calibrated edge at the far end of the kit's passives for every
corner, where it meets the crossings on transistors. A cell with a levelled
lag was built, drawn and not kept, and the output noise was taken apart.

Crossings of the landed second range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

gm_loops and startup had not run at the crossings since the banks were added. `signoff sim
crossings/achora.toml gm_loops startup --corner ss_cold,ff_hot_low,ss_passive_low_cold,ss_passive_low_hot,
ff_passive_high_cold,ff_passive_high_hot -j 1` on 085ed05 (extracted gm_cell, other blocks schematic) gave,
first and second range:

.. list-table::
   :header-rows: 1

   * - Corner
     - assist_pm (deg)
     - cmfb_pm (deg)
     - dc_gain (dB)
     - lag, 1 and 2 MHz (deg)
     - vdsat margin (mV)
     - startup settle (us)
     - ringing (%)
     - range change (mV)
   * - ss_cold
     - 54.3, 52.8
     - 83.0, 73.9
     - 65.1
     - -0.014, -0.253
     - 60.6
     - 6.97, 13.19
     - 0.09, 0.15
     - -11.3
   * - ff_hot_low
     - 58.0, 56.4
     - 82.4, 74.0
     - 57.6
     - -0.135, -0.550
     - 137.4
     - 5.81, 13.45
     - 0.15, 0.31
     - -9.9
   * - ss_passive_low_cold
     - 54.2, 52.3
     - 82.5, 74.3
     - 63.5
     - -0.249, -0.734
     - 96.6
     - 6.08, 13.17
     - 0.19, 2.19
     - -11.5
   * - ss_passive_low_hot
     - 57.3, 55.8
     - 81.3, 72.4
     - 59.2
     - -0.144, -0.595
     - 100.8
     - 6.81, 13.36
     - 0.04, 0.19
     - -1.6
   * - ff_passive_high_cold
     - 55.3, 53.4
     - 82.5, 73.1
     - 67.9
     - +0.002, -0.184
     - 94.9
     - 5.63, 13.39
     - 0.15, 0.21
     - +9.4
   * - ff_passive_high_hot
     - 56.9, 54.9
     - 81.5, 71.0
     - 66.9
     - +0.167, +0.103
     - 84.3
     - 6.49, 13.57
     - 0.03, 0.20
     - +19.9

Every specification row that these benches hold is met at every crossing in both ranges: the assistant and
CMFB margins, start-up within 20 us (the second range's settling includes the 12 us bank hold), ringing within
25 % and the range change within 50 mV. The design review's own rows miss as at the corners: the DC gain of
node 1 is 57.6 dB at ff_hot_low and 59.2 dB at ss_passive_low_hot, and the lag of a cell in place reaches
-0.734 deg at 2 MHz at ss_passive_low_cold, where the low MIM calibrates Gm low against the triode pair's
gate-drain capacitance.

The cal bench in both ranges at the same crossings (`signoff sim crossings/achora.toml cal --corner
ss_cold,ff_hot_low,ss_passive_low_cold,ss_passive_low_hot,ff_passive_high_cold,ff_passive_high_hot -j 6` on
748f2ec, whose circuit is 085ed05's, extracted gm_cell, other blocks schematic, 10 minutes on 8 cores) gave, first
and second range:

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - edge (%)
     - ripple (dB)
     - attenuation, 3 and 6 MHz (dB)
     - THD, 200 and 400 kHz (dBc)
     - enable (cycles)
   * - ss_cold
     - 31
     - +0.89, +1.71
     - 0.50, 0.58
     - 29.8, 29.7
     - -60.8, -58.5
     - 14.1
   * - ff_hot_low
     - 35
     - -2.74, -4.15
     - 0.54, 0.68
     - 31.1, 32.3
     - -65.9, -59.6
     - 10.8
   * - ss_passive_low_cold
     - 17
     - -0.71, -1.49
     - 0.59, 0.77
     - 30.6, 31.2
     - -65.1, -63.7
     - 11.6
   * - ss_passive_low_hot
     - 39
     - -1.95, -3.30
     - 0.54, 0.69
     - 30.8, 32.1
     - -67.8, -62.6
     - 11.6
   * - ff_passive_high_cold
     - 26
     - -1.37, -0.49
     - 0.50, 0.56
     - 30.5, 30.0
     - -67.3, -67.4
     - 12.7
   * - ff_passive_high_hot
     - 49
     - -1.75, -1.84
     - 0.51, 0.50
     - 30.3, 30.3
     - -76.3, -76.0
     - 12.3

Every row of the specification holds at every crossing in both ranges, with the same codes in both
calibrations and 95 cycles each. The project's own row edge_centred_2mhz (within 3 % without mismatch) misses at
ff_hot_low (-4.15 %, code 35) and at ss_passive_low_hot (-3.30 %, code 39). At ff_hot_low the code lies one
step below ff_hot's 36, and the first range reads -2.74 %: the supply moves the crossing through the code's
rounding (Agreement at the crossings, below). These figures equal those of the same bench on 085ed05.

MIM and transistors in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The master calibrates Gm against C_m, which is MIM, while a ladder node also holds transistor capacitance
(gates, junctions and wiring of the cells). The five corners tie the MIM to the transistors (ss with high MIM,
ff with low), but the kit varies them apart. The model therefore splits every term that the bench measures
into a transistor part and a MIM part, T = T_x + m T_mim, with m = 1 at the corner.

The kit's cap_mim_m3_1 takes its area density and edge bias from sw_cap_mim_ca and sw_cap_mim_dw in
parameters_cap_low, _nom and _high.spice: 1.78, 2.00 and 2.23 fF/um2 with 0.055, 0.15 and 0.245 um added to
each side, so a 10 um unit is 180.0, 206.0 and 234.1 fF. camimc and cpmimc of the r+c files reach no model in
the library that signoff includes: a unit read the same with them changed. Because of the edge bias, a unit's
factor depends on its size.

.. list-table::
   :header-rows: 1

   * - Corner's MIM
     - Far end
     - Ladder and bank unit (9.97 um)
     - C_m unit (10 um)
     - The cell's own MIM (8.38 and 8.5 um)
   * - high (ss corners)
     - low
     - 0.7688
     - 0.7689
     - 0.7637
   * - low (ff corners)
     - high
     - 1.3007
     - 1.3006
     - 1.3095
   * - typical (tt)
     - low, high
     - 0.8734, 1.1360
     - 0.8734, 1.1360
     - 0.8704, 1.1398

The bench characterises everything that holds MIM a second time under a copy of $SIGNOFF_HEADER in which the
far end's two lines follow the corner's parameters_cap include and override it, so the transistors, the
resistors and the rest of the capacitance stay at the corner. The second run takes the gm_cell on the same 24
Vtune levels, one unit of each MIM size (the ladder's, C_m's and the sizes found in the simulated gm_cell), the
master's plate and cell side without the trial transients, and one range_unit. Every term is linear in the
MIM's density, so the two runs give its MIM part, and the factor of each group's size moves it to any other
end. At tt the split is taken at the low end and carried to the high end. A third run at tt at the high end
bears this out: at 0.185 V the forward capacitance reads -3.27 fF at 2 MHz against -3.22 fF carried over, and
the plates 5.182 pF in both. The bench stops when the far plates differ by more than 1 % from C_m's units
carried over, so that no other MIM on the plates goes uncounted.

.. list-table::
   :header-rows: 1

   * - Part
     - Transistor part at tt's code (fF)
     - MIM part at tt's code (fF)
   * - input, y11 (cross capacitors xcxa and xcxb)
     - 60.1
     - 72.9
   * - output, y22
     - 76.4
     - about 2
   * - forward, y21 at 1 MHz
     - -37.5
     - +33.2
   * - C_m, plates
     - 267
     - 4327
   * - node 1, 2, 3 without banks (differential)
     - 10, 7, 257 (wire estimates, the 0.5 pF loads)
     - 1536, 1229, 1639

The MIM part of the lag is the cross capacitors' cancelling current (+28.8 fF at ff_cold to +44.2 fF at
ss_hot), so a lower MIM leaves more lag. C_m's own non-MIM part (the comparator's inputs with their Miller capacitance, the
switches and the wiring) is 5.8 % of the plates at tt, against 9 to 12 % of each node in the first range and 19 to 24 % in the
second.

The parameter file holds the split in a section mim: the factors of every far end for each group, the MIM
part of each cell term at 1 and 2 MHz, of each node, of the bank's on and off capacitance and of the master's
plate and cell side. The model reads it as strictly as the rest, and takes its MIM factor as a number for
every MIM alike or as a far end, where each group gets its own size's factor. The master's threshold comes
from the corner's own trial transient and moves with C_eff = 2 (C^2 - c^2)/(2 C + c) as the factor moves the
plate and the cell side.

The MIM-only characterisation adds five short runs (the cell, three MIM units, the master without trials, the
range_unit), about 6 s of ngspice a corner. At tt the Monte Carlo of model_residual runs three times in each
range, 13 s for all six.

Agreement at the crossings
^^^^^^^^^^^^^^^^^^^^^^^^^^

Figures are from `signoff sim signoff/achora.toml model --corner X` and `signoff sim crossings/achora.toml
model --corner X` on commit bec8d66 (model, extracted gm_cell, other blocks on the schematic). The
transistors' figures are the cal bench's at the crossings on 085ed05 and, at each corner, the filter's AC on
transistors at the model's code from the same model run.

The model at ss_hot with every MIM at the low end calibrates to code 40 and predicts -0.62 % in the first range
and -2.48 % in the second. The cal bench at ss_passive_low_hot gives code 39, -1.95 % and -3.30 %. This misses
the 0.5 point that the split was to meet, by 1.33 and 0.82 points, and the split is not the cause: the crossing
also moves the resistors from high to low, which ss_hot with low MIM does not. Run alone at the crossing, the
model gives code 39, -2.05 % and -3.30 %, within 0.10 point of the transistors. Replacing one at a time the
terms that the resistors move, from runs of the same decks under the ss_hot header with low MIM and low
resistors, closes the gap:

.. list-table::
   :header-rows: 1

   * - Model at ss_hot, low MIM
     - Code
     - First range (%)
     - Second range (%)
   * - MIM alone
     - 40
     - -0.62
     - -2.48
   * - with the master's plates and cell side at low resistors (4.054 against 4.166 pF)
     - 39
     - -2.47
     - -4.36
   * - and the cell at low resistors (output capacitance 85.0 against 92.5 fF at 0.185 V)
     - 39
     - -1.87
     - -3.11
   * - and the tune DAC's levels at low resistors (from the ss_passive_low_hot run)
     - 39
     - -2.04
     - -3.28
   * - transistors at ss_passive_low_hot (cal bench, 085ed05)
     - 39
     - -1.95
     - -3.30

Two resistors move the crossing. The comparator's preamplifier has res_high_po loads (xr1 and xr2), and its
input pair's Miller capacitance sits on C_m's plates: 0.11 pF, 2.7 % of the plates, falls with the resistors'
sheet resistance, so C_eff and the threshold fall 2.6 % and the code one step. Shortening only xr1 and
xr2 by the two corners' sheet ratio (300 to 227 squares) under the ss_hot header with low MIM moves the plates
from 4.166 to 4.054 pF, the crossing's own figure, and leaves the cell side where it was. The gm_cell's bias resistor xrb
sets the cascode gates, and the cell's output capacitance falls 7.5 fF with it, which raises the edge. With
the resistors low as well, the cell's terms under the ss_hot header agree with the ss_passive_low_hot run
within 0.3 % at 0.185 V (the forward capacitance within 0.11 fF), the plates to four digits, and the master's C_eff carried to its trial gives a threshold 0.35 % below that crossing's own
trial transient. The model's far end therefore moves the resistors with the MIM (Far end of the passives,
below).

Supply: the model at ff_hot and ff_hot_low both calibrate to code 36 and predict -1.00 and -1.17 % in the
first range, -1.89 and -2.25 % in the second. Centred on the code step (Gm at the threshold over sqrt(r)), the
model moves -0.41 and -0.61 points from 1.98 to 1.62 V. The cell at 1.62 V has 3.6 fF more lag, 10 fF more
output capacitance and twice the output conductance at the same Vtune. The transistors at the model's code 36
move +0.56 and +0.35 points (-1.43 to -0.87 % and -2.60 to -2.25 %), where the model's match is +0.44 and
+0.73 % at ff_hot and -0.30 and 0.00 % at ff_hot_low. The cal bench's move from -2.60 to -4.15 % in the second
range (and to -2.74 % in the first) is therefore one code step: its edge at ff_hot_low lies 1.87 and 1.90
points below the transistors' at code 36, which is the 2 % of one code, so the cal bench most likely
calibrated to 35 there (its code is not in the figures of that run that were read for this note). The model's
threshold lies 0.42 % above code 36's Gm at ff_hot_low and 0.66 % at ff_hot, inside the 0.2 to 0.5 % by
which the cal transient's threshold lies below the model's own trial (model_code in signoff/pending). The
supply acts through the code's rounding, not through a term that the master misses.

Far end of the passives
^^^^^^^^^^^^^^^^^^^^^^^

The kit's corners take the resistors and the capacitors to the same end, and so do the crossings. The far
end of the model therefore moves both. Its copy of $SIGNOFF_HEADER takes the kit's parameters_res,
parameters_cap and rescap files of the far end in place of the corner's, and keeps the transistors, the
supply and the temperature. Under it the bench measures again every term that a resistor or a MIM moves: the
cell on the same 24 Vtune levels, the tune DAC's levels, one unit of each MIM size, the master's plates and
cell side with its two trial transients, and one range_unit. The far-end predictions and the rows
model_edge_3sigma_far_mim and model_edge_3sigma_far_mim_2mhz take these terms in place of the corner's, so
the model at a corner's far end is the model of the crossing with that corner's transistors, supply and
temperature. The mismatch sigmas stay the corner's.

The MIM split stays in the parameter file as the model's own description and is still measured with only
the MIM's two lines moved (the cell, the master without trials and the range_unit). The MIM units read the
same under both headers. With the MIM alone moved, the plates must follow C_m's units within 1 %, so no other
MIM on the plates goes uncounted. At the far end of the passives they do not, because the comparator's
preamplifier loads (xr1 and xr2) move its Miller capacitance on the plates: at ss_hot's low end the plates
read 4.054 pF against 4.166 pF with the MIM alone, and the cell's output capacitance at 0.185 V reads
85.0 fF against 92.5 fF (model_residual at ss_hot, commit 4b1f1cb).

The far end adds five runs an end to the model bench (the cell, the MIM units, the tune DAC, the master with
its trials and the range_unit), about 35 s of ngspice, most of it the two trial transients. At tt, which has
both ends, the model bench took 91 s before the change and 167 s after, both run at once on the same
machine.

Figures are from `signoff sim signoff/achora.toml model --corner X --samples 0` on commit 4b1f1cb (model,
extracted gm_cell, other blocks on the schematic). The transistors' figures are from `signoff sim
crossings/achora.toml cal` on the design of 80b3bb9, which 4b1f1cb leaves unchanged (extracted gm_cell,
other blocks on the schematic). Without mismatch:

.. list-table::
   :header-rows: 1

   * - Corner, far end
     - Crossing
     - Code, model / transistors
     - First range, model / transistors (%)
     - Second range, model / transistors (%)
     - Model less transistors, first / second (points)
   * - ss_hot, low
     - ss_passive_low_hot
     - 39 / 39
     - -2.05 / -1.95
     - -3.31 / -3.30
     - -0.10 / -0.01
   * - ss_cold, low
     - ss_passive_low_cold
     - 17 / 17
     - -1.03 / -0.71
     - -1.65 / -1.49
     - -0.32 / -0.16
   * - ff_hot, high
     - ff_passive_high_hot
     - 49 / 49
     - -1.50 / -1.75
     - -1.38 / -1.84
     - +0.25 / +0.46
   * - ff_cold, high
     - ff_passive_high_cold
     - 26 / 26
     - -1.25 / -1.37
     - -0.20 / -0.49
     - +0.12 / +0.29

The model meets the transistors within 0.5 point in both ranges at all four crossings, the closest to the
limit being +0.46 point at ff_hot's high end in the second range. Before the change the model at ss_hot's
low end, with the MIM alone moved, gave code 40, -0.62 % and -2.48 %. At tt the model gives code 23,
-0.70 % and -1.26 % at the low end and code 36, -0.86 % and +0.07 % at the high end, against code 23,
-0.57 % and -1.15 %, and code 36, -0.91 % and +0.05 %, with the MIM alone moved (same bench, same machine,
80b3bb9 and 4b1f1cb).

The rows hold the model's calibrated edge, the mean of 2000 mismatch draws (seed 1) plus or minus three
sigma, the end further from zero. `signoff sim signoff/achora.toml model_residual --corner X --samples 0`
on commit 4b1f1cb (model, extracted gm_cell, other blocks on the schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Far end
     - model_edge_3sigma (%)
     - model_edge_3sigma_2mhz (%)
     - model_edge_3sigma_far_mim (%)
     - model_edge_3sigma_far_mim_2mhz (%)
     - Means at the far end, first / second (%)
   * - tt
     - low / high
     - -3.07
     - -3.00
     - -3.09 (-3.09 / -3.03)
     - -3.95 (-3.95 / +3.23)
     - -0.45 / -1.01 (low), -0.54 / +0.41 (high)
   * - ss_cold
     - low
     - +3.47
     - +4.92
     - -2.86
     - -3.87
     - -0.19 / -0.76
   * - ss_hot
     - low
     - -3.52
     - -4.80
     - -3.70
     - -5.22, missed
     - -1.64 / -2.87
   * - ff_cold
     - high
     - -3.41
     - -4.31
     - -3.56
     - +4.02
     - -0.46 / +0.63
   * - ff_hot
     - high
     - -3.69
     - -4.78
     - -4.12
     - -4.18
     - -1.83 / -1.71

model_edge_3sigma_far_mim_2mhz misses at ss_hot, -5.22 % against ±5 %, and is listed in signoff/pending. Its
mean there, -2.87 %, follows the second range's -3.30 % on transistors at ss_passive_low_hot, so the margin
is short in the design and not in the model. The other rows are met at every corner.

Mends tried in the model
^^^^^^^^^^^^^^^^^^^^^^^^

Each trial edits the parameter files of the five model_residual runs above and solves the ten points (five
corners and six far ends, tt counting both) in both ranges: the edge centred on the code step without
mismatch, and the mean of 2000 draws (seed 1) plus or minus three sigma. The script is a scratch tool and not
part of the project. Spread is the centred edge's highest less its lowest over the ten points.

.. list-table::
   :header-rows: 1

   * - Trial
     - Spread, first / second (points)
     - Means, first range (%)
     - Means, second range (%)
     - Worst mean ± 3 sigma, first / second (%)
   * - as built
     - 3.91 / 4.41
     - -1.96 to +1.96
     - -2.47 to +1.91
     - +4.66 (ss_cold low) / +4.92 (ss_cold)
   * - (a) lag and output conductance held at tt's, every corner and MIM end
     - 2.31 / 4.48
     - -1.11 to +1.18
     - -2.11 to +2.32
     - -4.02 (ff_cold) / +5.41 (ss_cold)
   * - (a') their transistor parts held at tt's, the cross capacitors' MIM part kept
     - 3.13 / 3.51
     - -1.44 to +1.71
     - -1.62 to +1.85
     - +4.41 (ss_cold low) / +4.91 (ss_cold)
   * - (a') half of the spread
     - 3.52 / 3.82
     - -1.70 to +1.83
     - -1.90 to +1.88
     - +4.53 (ss_cold low) / +4.92 (ss_cold)

Held alone, the lag alone gives 2.24 and 4.64 points, the output conductance alone 3.89 and 4.40, and half of
the full hold 2.56 and 4.21 (lag) and 3.90 and 4.27 (output conductance). The full hold removes the lag's MIM
part, and the second range then follows the MIM the other way (-2.04 % at tt's low end, +1.39 % at its high
end), because its nodes hold 19 to 24 % of transistor capacitance against 5.8 % in C_m. As built, the cross
capacitors' MIM part offsets this in the second range and overshoots in the first.

(b) C_m carrying cell-like capacitance: a share s of C_m's MIM at tt is replaced by capacitance that follows
the cells' transistor port capacitance over the corners (133 to 148 fF at the crossing, input and output
together), and the crossing moves with C_eff. On the cell as built every share widens the spread, because the
lag's MIM part already makes the low end read high:

.. list-table::
   :header-rows: 1

   * - s
     - As built, first / second (points)
     - With (a), first / second (points)
   * - 0
     - 3.91 / 4.41
     - 2.31 / 4.48
   * - 0.05
     - 5.49 / 4.87
     - 2.58 / 3.22
   * - 0.10
     - 7.07 / 6.30
     - 4.20 / 2.17
   * - 0.15
     - 8.67 / 7.91
     - 5.80 / 2.87
   * - 0.20
     - 10.26 / 9.56
     - 7.43 / 4.55

With (a) the first range wants s near 0.05 (C_m 10.5 % transistor capacitance, its nodes' 9 to 12 %) and the
second near 0.10 (15 %), and one calibration serves both. s = 0.075 (12.9 % of C_m) is the best compromise:
0.325 pF differential at tt, which is 0.65 pF from each plate to vss, with C_m's MIM cut to 19.4 of its 21
units.

(c) Cutting the cells' transistor port capacitance, in proportion at every corner, 10 fF a side (5 fF of
y11 or y22) at tt:

.. list-table::
   :header-rows: 1

   * - Cut
     - Spread, first / second (points per fF a side)
     - Mean, first / second (points per fF a side)
   * - input
     - +0.009 / +0.007
     - +0.028 / +0.058
   * - output
     - +0.017 / +0.002
     - +0.041 / +0.076

The transistor capacitance varies only ±5 % over the corners, against ±13 % for the MIM, so a cut moves both
ranges up and leaves the spread as it is. Its worth is the centring it buys, which the unit counts give as
well.

(d) Unit counts: the search takes F + G/2 of each node in half units for the second range (±1.5 units
around the built counts), and then each bank's N for the first range (±6 units), scored by the worst centred
edge plus the as-built mean offset and three sigma at each point. The best sets were then solved with the full
Monte Carlo:

.. list-table::
   :header-rows: 1

   * - Trial
     - F, G a side, N a side (nodes 1, 2, 3)
     - Spread, first / second (points)
     - Worst mean ± 3 sigma, corners, first / second (%)
     - Worst mean ± 3 sigma, far ends, first / second (%)
   * - as built
     - 5, 3, 5; 5, 6, 6; 26, 15, 21
     - 3.91 / 4.41
     - 3.69 / 4.92 (ss_cold)
     - 4.66 (ss_cold low) / 4.38
   * - (d) alone
     - 5, 3, 5; 5, 6, 6; 29, 14, 23
     - 3.85 / 4.40
     - 3.84 / 4.91 (ss_cold)
     - 4.45 (ss_cold low) / 4.36
   * - (a) + (b) at 0.075, built counts
     - 5, 3, 5; 5, 6, 6; 26, 15, 21
     - 3.38 / 2.67
     - 3.23 / 4.81 (ss_cold)
     - 4.88 (ss_cold low) / 4.03
   * - (a) + (b) at 0.05 + (d)
     - 4, 3, 3; 6, 7, 7; 27, 14, 25
     - 2.57 / 3.12
     - 3.86 / 4.82 (ss_cold)
     - 4.11 (ff_cold high) / 4.45
   * - (a) + (b) at 0.075 + (d)
     - 4, 3, 4; 5, 7, 6; 30, 13, 27
     - 3.38 / 2.61
     - 3.57 / 4.50 (ff_cold)
     - 4.43 (ff_cold high) / 4.29
   * - (a) at half + (b) at 0.05 + (d)
     - 6, 2, 6; 6, 7, 6; 26, 15, 22
     - 3.96 / 3.18
     - 3.69 / 4.45 (ff_cold)
     - 4.50 (ff_hot high) / 4.04
   * - (a) + (b) at 0.075 + (d), the master trial's sigma halved
     - 4, 3, 4; 5, 7, 6; 30, 13, 27
     - 3.38 / 2.61
     - 3.04 / 4.15 (ss_cold)
     - 4.04 (ss_cold low) / 3.91

The search for (d) alone kept the second range's built counts and moved only the banks. With the lag held
and s = 0.075, the best counts put the second range at 6.5, 6.5 and 7.0 units (F + G/2) against 7.5, 6.0
and 8.0 as built, and the first at 21.5, 13.0 and 20.5 units against 20.5, 13.5 and 18.5. (a) with (b) at 0.05 and the cross
capacitors' MIM part kept, (a'), gives 4.81 and 4.38 % by the same search estimate.

The random part sets the floor. At ff_cold the three sigma is 3.05 and 3.33 %. With only the tune DAC's draw
(which spreads the code and so the rounding) it is 1.73 and 1.79 %, the three sigma of a uniform ±1 % step;
without the master trial's draw (0.74 % at ff_cold) it falls to 2.14 and 2.42 %. The cells' Gm and lag add
0.1 to 0.25 each, the tune DAC's offset up to 0.4 at ss_cold, the comparator up to 0.1, and the MIM units and
the output conductance nothing that shows. Within 4 % at ff_cold's high end, which has 3.07 and 3.37 % of
three sigma, the means must lie within about ±0.9 and ±0.6 %, which no trial reaches at every point.

No combination brings the model's three-sigma edge within 4 % at every corner and far end in both ranges. The
best, (a) with (b) at s = 0.075 and new counts, reaches 4.43 and 4.50 %, and 4.04 and 4.15 % with the master
trial's sigma halved as well. The model asks of the circuit, in this order:

* a cancelling element for the triode pair's gate-drain capacitance that is not MIM and holds the cell's
  forward capacitance at tt's -4.3 fF (1 MHz) and its rise to 2 MHz at every corner and MIM end, where the
  built cell reads -8.6 fF (ff_cold) to +9.6 fF (ss_hot), and its output conductance at tt's. Half of that
  hold gives most of the gain when C_m changes with it;
* about 0.33 pF of transistor capacitance on C_m (0.65 pF from each plate to vss) that follows the cells' port
  capacitance over the corners, with C_m cut to about 19.4 units, so that 13 % of the plates is not MIM;
* new unit counts, from the table above, once the two are built;
* a smaller master trial sigma, the largest random term after the code step.

A cut of the cells' transistor port capacitance buys centring only, which the unit counts give at no cost.
None of these was built. The search and the trials were solved in the model alone.

Levelled lag, built and not kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lag of a cell in place (row cell_phase, ±0.1 deg) was the fourth attempt on that row, and the plan's
first mend for the second range's spread.

The lag of a cell in place comes from two parts. The triode pair's gate-drain capacitance feeds each input
into its held drain, and the assistant loop's finite gain leaves a share of the triode current at the held
drain, which lags by about gds1/gm3 over the assistant's gain. A scratch deck of one cell (inputs and outputs
held at 1.0 V, Vtune calibrated against one MIM unit as gm_loops does, ideal capacitors scaled by each
corner's MIM factor or cap_mim_m3_1 itself where sizes are given, not kept in the project) took both apart on
the schematic of 085ed05. With no cancelling capacitor and 150 fF on ga, the lag at 1 MHz was -1.38
(tt), -1.36 (ss_cold), -1.17 (ss_hot), -1.46 (ff_cold) and -1.35 deg (ff_hot), and at 2 MHz -2.95, -2.91,
-2.57, -3.06 and -2.88 deg, a little more than twice as much. The excess is most likely the assistant's slow mirror,
whose pole lies a few megahertz up, but it was not taken apart. xm1a's own gate-drain capacitance at its
operating point was 26.6, 25.5, 20.5, 29.3 and 26.7 fF, which against the calibrated Gm is 0.53, 0.44, 0.36,
0.67 and 0.61 deg at 1 MHz. It carries most of the spread, because Gm follows the MIM and the gate-drain
capacitance follows the transistors, Vtune and the temperature. The rest, mostly the assistant loop, stayed
between 0.74 and 0.92 deg.

A MIM capacitor from the opposite input into the held drain adds the same phase at every corner (0.494 deg per
50 fF at 1 MHz and 0.99 deg at 2 MHz, within 0.004 deg over the five corners), because Gm is calibrated
against the same MIM. A fixed cross capacitor can therefore centre the lag but never level it. In the same
deck the best single value (142 fF) left the lag between -0.245 and +0.237 deg over the five corners and both
ranges.

The cell now splits the cancellation. xcya and xcyb run from each input into its own assistant output (ga,
gb). Current into ga reaches the held drain as gds1 over the assistant's gm, through the same mirror as the
loop's own lag, so the phase advance of this capacitor grows toward low Vtune (ff_cold), where the gate-drain part
grows, and with frequency as the lag does. xcxa and xcxb into the opposite held drain stay, smaller, for the
fixed rest. xcca and xccb shrink so that ga and gb keep 150 fF in all. Neither capacitor goes to the outputs,
for the reason given in Lag of the gm_cell in the ladder.

.. list-table:: Sizes, from cap_mim_m3_1 at the typical corner
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - xcxa, xcxb (opposite input to held drain)
     - 8.38 um, 147 fF
     - 6.5 um, 88 fF
   * - xcya, xcyb (input to its own ga, gb)
     - none
     - 3.3 um, 24 fF
   * - xcca, xccb (ga, gb to vss)
     - 8.5 um, 150 fF
     - 7.8 um, 126 fF

On the schematic (ded7197) the split met cell_phase at every corner in both ranges, -0.062 to +0.075 deg
against -0.180 to +0.343 deg before (`signoff sim signoff/achora.toml gm_loops --corner C --schematic
--samples 0`), raised assist_pm by 1.1 to 3.7 deg and left the DC gain, the triode headroom, the supply
and the offset where they were (offset bench, 30 samples at tt, 17.37 against 17.62 mV). The input
capacitance fell by about 20 fF at every corner, and the calibrated edge rose by about 1.6 points in the
first range and 2.7 in the second (model bench, transistor edge at the model's code, schematic of every
block).

The split was drawn (scripts/gm_cell_layout.py on commit 8c89b77): xcya and xcyb beside the ga and gb met3
spines over the triode row's tracks, with their bottom plates on the inputs. The drawn wiring added lag
(-0.117 to -0.168 deg at 1 MHz, -0.277 to -0.369 deg at 2 MHz), so the sizes were centred again on the
extracted cell: xcxa 6.58 um (90 fF), xcya 3.7 um (29 fF), xcca 7.62 um (120 fF). `signoff run
signoff/gm_cell.toml` on 8c89b77 ended SIGNOFF PASS (8145.8 um2), and the extracted cell gave (gm_loops at
the five corners, commit 50e8476, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lag at 1 MHz (deg)
     - Lag at 2 MHz (deg)
     - assist_pm (deg)
     - cmfb_pm (deg)
     - dc_gain (dB)
   * - tt
     - +0.024
     - -0.049
     - 57.2
     - 72.7
     - 65.7
   * - ss_cold
     - +0.018
     - -0.073
     - 56.4
     - 73.8
     - 65.1
   * - ss_hot
     - +0.069
     - -0.002
     - 58.1
     - 72.3
     - 59.7
   * - ff_cold
     - +0.033
     - +0.004
     - 56.4
     - 74.0
     - 64.1
   * - ff_hot
     - +0.036
     - -0.019
     - 58.2
     - 72.0
     - 62.3

Thirty samples at ff_cold gave assist_pm 55.1 to 57.0 deg. A planted fault that left xcya and xcyb out of
both files was caught by cell_phase at every corner (-1.376 deg at ff_cold, 2 MHz). At the crossings the lag
read -0.420 to +0.289 deg at 2 MHz, because xcya follows the transistors while the calibrated Gm and xcxa
follow the MIM.

The calibrated edge, though, did not gain margin. The model bench's model_residual on the extracted cell
(`signoff sim signoff/achora.toml model_residual --corner C --samples 0`, commit 07a0fc6, the ladder's
counts of 085ed05) put the second range's centred edge at -3.19 % (ff_cold) to +1.87 % (ss_cold), a spread
of 5.06 points against 4.41 for the fixed cross capacitors (model, extracted gm_cell), and its three-sigma
envelope at -6.43 % (ff_cold). A search over the unit counts (F + G/2 of each node within ±4 units and
F + G/2 + N/2 within ±3 units, in half units, node 3's bank held at 21) on those five parameter files found no counts better than
5.32 % in the second range and 4.54 % in the first, and the best pair of both 5.47 and 4.62 %. The same search
with C_m carrying cell-like capacitance gave 5.31 % (second range) and 5.33 % (first) at a share of 0.05, and 5.62 and 6.16 % at 0.10,
and with a part of the fixed cell's lag mixed back into the new cell's forward capacitance 5.35 % (0.3 of it)
and 5.26 % (0.5), so the fixed capacitors' lag, which reads lag at ff_cold and lead at ss_hot, had offset
most of the cells' own capacitance share, which pushes the edge down at ff and up at ss. On transistors
(model bench's transistor edge at the model's code, schematic of every block) the second range's spread over
the corners also widened, from 4.56 to 5.24 points, while ss_cold against ss_hot narrowed from 4.56 to 2.52.
The specification's figure is the calibrated edge, and the model_edge_3sigma_2mhz row, met with the fixed
capacitors (+4.92 % at ss_cold, .ci/run of 5b71e79), would miss with the levelled lag, so gm_cell and its
drawing returned to the fixed cross capacitors (commit 748f2ec). The levelled cell stays in the history
(ded7197, drawn in 8c89b77) for a later cut that also removes the process share of the spread. cell_phase
stays in signoff/pending.

Attempts in the scratch deck
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each attempt below was run in the scratch deck, and the kept sizes also on the benches above. The phases are
in degrees at tt, ss_cold, ss_hot, ff_cold and ff_hot. Where a cross capacitor is said to be centred, its
share was added from its measured phase per femtofarad (0.494 deg per 50 fF at 1 MHz, 0.99 at 2 MHz), not
simulated at that value.

.. list-table::
   :header-rows: 1

   * - Attempt
     - 1 MHz
     - 2 MHz
     - Result
   * - One cross capacitor, centred (ideal 142 fF), 150 fF on ga
     - +0.025, +0.043, +0.230, -0.052, +0.057
     - -0.134, -0.102, +0.237, -0.245, -0.072
     - a MIM adds the same phase at every corner, so it only centres
   * - All of the cancellation on ga (70 fF from each input to its own ga, 80 fF to vss, no cross
       capacitor)
     - +0.168, +0.056, -0.119, +0.385, +0.193
     - +0.443, +0.188, -0.186, +0.901, +0.521
     - its lead grows too fast toward low Vtune
   * - The split, ideal capacitors, 25 fF on ga, 125 fF to vss, cross capacitor centred (87.5 fF)
     - +0.037, +0.009, +0.067, +0.065, +0.066
     - -0.014, -0.083, +0.005, +0.074, +0.052
     - worst 0.083 deg; 15, 20, 22.5, 27.5, 30 and 50 fF on ga gave 0.119, 0.096, 0.085, 0.096, 0.110
       and 0.320 deg
   * - A faster assistant: 130 fF on ga in all (25 fF from the input), cross capacitor centred (76 fF)
     - +0.027, +0.003, +0.043, +0.054, +0.046
     - -0.012, -0.070, -0.015, +0.069, +0.032
     - worst 0.070 deg against 0.083, too little for its cost in assistant margin; 170 fF in all gave
       0.096 deg
   * - A MOS capacitor (nfet_01v8, W = 6 um, L = 3 um, gate on the opposite input, source and drain on
       the held drain) in place of the MIM cross capacitor, 150 fF on ga
     - -0.072, -0.212, -0.097, +0.075, +0.131
     - -0.322, -0.608, -0.406, +0.012, +0.083
     - wider than the MIM, because its oxide capacitance against the MIM-calibrated Gm moves with the
       process further than the lag does; W = 4, 8 and 10 um were further off
   * - The MOS capacitor (W = 2 and 4 um) added to the kept split, fitted over the five corners and the
       five crossings
     - 
     - 
     - predicted from the runs of each change alone, taken as linear: worst 0.18 deg over the ten, with
       ss_cold at -0.169 deg at 2 MHz, so the crossings cost the corners; over the five corners alone
       the fit took no MOS capacitor
   * - The split with MIMs, kept: cross 6.5 um, ga 3.3 um, vss 7.8 um
     - +0.020, +0.013, +0.074, +0.018, +0.028
     - -0.048, -0.072, +0.023, -0.021, -0.027
     - worst 0.074 deg in the deck; drawn as below
   * - The split with MIMs around it (cross 6.2 to 6.6 um, ga 3.2 to 3.6 um, ga kept at 150 fF)
     - +0.031, +0.019, +0.065, +0.041, +0.038 (6.3 and 3.5 um)
     - -0.015, -0.050, +0.016, +0.035, +0.007 (6.3 and 3.5 um)
     - worst 0.065 deg at best, a flat valley, so the kept sizes stay

Output noise of the filter
~~~~~~~~~~~~~~~~~~~~~~~~~~

The stretch row noise_stretch asks for at most 150 uVrms of output noise from 10 kHz to 1 MHz, a .noise
estimate of the model bench. On the schematic the model bench reads 193.8 uVrms at tt (code 30, Vtune 149.8
mV), 239.0 uVrms at ff_cold (code 14, 108.9 mV) and 157.2 uVrms at ss_hot (code 53, 236.4 mV) (`signoff sim
signoff/achora.toml model --corner CORNER --schematic`, gm_cell of 085ed05). With the extracted gm_cell it
reads 241.8 uVrms at ff_cold (the same command without --schematic, 085ed05). The filter's output noise is the
sum of its eight ladder cells' output noise currents, each through its node's transfer impedance, so the row
is set by one cell's noise current against its Gm.

Breakdown of one cell
^^^^^^^^^^^^^^^^^^^^^

benches/noise_breakdown.sp holds one gm_cell at the tune level of the model bench's code, loaded as in the
model bench by noiseless 1 kOhm resistors, and runs `.noise` with the points-per-summary argument, so that
ngspice keeps each generator's spectrum. The deck turns each output voltage into the cell's noise current with
the output admittance that it measures itself, and prints every device's white part (channel thermal,
resistances, gate and junction shot) and flicker part, at 1 MHz and over 10 kHz to 1 MHz. The current is half
the difference of the two output currents, as the model bench defines it, and the figures agree with the model
bench's cell current at 1 MHz (2.2549 pA/rtHz at tt in both). `make noise_breakdown` runs the model bench on
the schematic at tt and ff_cold, reads the tune level of its code from model_parameters.json and runs the deck
there (crossings/achora.toml, outside CI). It must run on the schematic, because extraction renames the
devices. Its row noise_breakdown_complete checks that the shares add up to ngspice's own total, so a device
left out of the deck's lists is seen. The model bench puts tt on code 30 and ff_cold on code 14, one above the
cal bench (29 and 13, signoff/pending model_code), and the breakdown follows the model bench, whose noise
figure it explains.

The table gives the pairs of the two sides together (root sum of squares), in pA/rtHz at 1 MHz and nA rms over
10 kHz to 1 MHz (make noise_breakdown on commit 0b129d7, schematic, Vtune 149.8 mV at tt and 108.9 mV at
ff_cold).

.. list-table::
   :header-rows: 1

   * - Devices
     - tt, 1 MHz, white
     - tt, 1 MHz, flicker
     - tt, band, white
     - tt, band, flicker
     - ff_cold, 1 MHz, white
     - ff_cold, 1 MHz, flicker
     - ff_cold, band, white
     - ff_cold, band, flicker
   * - triode pair (xm1a, xm1b)
     - 1.015
     - 0.457
     - 1.008
     - 0.823
     - 1.017
     - 0.381
     - 1.011
     - 0.686
   * - assistant inputs (xpia1, xpia2, xpib1, xpib2)
     - 1.154
     - 0.119
     - 1.141
     - 0.253
     - 1.415
     - 0.154
     - 1.402
     - 0.329
   * - assistant mirrors (xnma1, xnma2, xnmb1, xnmb2)
     - 1.095
     - 0.198
     - 1.072
     - 0.350
     - 1.312
     - 0.251
     - 1.290
     - 0.445
   * - assistant tails (xpta, xptb)
     - 0.187
     - 0.057
     - 0.109
     - 0.039
     - 0.198
     - 0.063
     - 0.115
     - 0.044
   * - loads (xp1a, xp1b)
     - 1.099
     - 0.112
     - 1.094
     - 0.240
     - 1.041
     - 0.106
     - 1.037
     - 0.227
   * - load cascodes (xp3a, xp3b)
     - 0.053
     - 0.004
     - 0.031
     - 0.002
     - 0.051
     - 0.003
     - 0.030
     - 0.002
   * - NMOS cascodes (xm3a, xm3b)
     - 0.028
     - 0.008
     - 0.016
     - 0.006
     - 0.027
     - 0.007
     - 0.015
     - 0.005
   * - total
     - 2.192
     - 0.527
     - 2.163
     - 0.961
     - 2.426
     - 0.497
     - 2.396
     - 0.911

The replica, its diode load, the CMFB devices and the bias branch (xpt0, xrb) give below 0.001 pA/rtHz,
because they move both outputs together. In the model bench's terms the total at 1 MHz is 2.255 pA/rtHz at tt
and 2.477 pA/rtHz at ff_cold.

The assistant amplifiers are the largest share. Their NMOS mirrors (1.64/20 at gm/ID 4, 7.4 uS at tt) make as
much noise as their input pairs (56/1.43, 30.8 uS), although they have a quarter of the inputs'
transconductance. The assistant's share grows at ff_cold, where Vtune is lowest and the triode channel
conductance K(Vov - Vtune) is largest against Gm. Flicker noise is mostly the triode pair's.

Through the ladder the shares of the filter's output power are as follows (the same runs' spectra by group,
through achora.model.output_noise_density with the model bench's parameters, by a script outside the project).

.. list-table::
   :header-rows: 1

   * - Devices
     - tt (%)
     - ff_cold (%)
   * - triode pair, white
     - 18.4
     - 15.7
   * - triode pair, flicker
     - 11.3
     - 6.7
   * - assistant inputs, white and flicker
     - 24.6
     - 31.7
   * - assistant mirrors, white and flicker
     - 22.8
     - 28.4
   * - assistant tails
     - 0.2
     - 0.2
   * - loads, white and flicker
     - 22.5
     - 17.2

By cell position (achora.model.output_noise_density, model bench on the schematic, gm_cell of 085ed05), every
cell of a node gives the same share, and node 2 gives the most for each cell:

.. list-table::
   :header-rows: 1

   * - Cells
     - Node
     - tt, each (uVrms)
     - tt, each (%)
     - ff_cold, each (uVrms)
     - ff_cold, each (%)
   * - g1a, g1b, g1t, g12
     - 1
     - 63.4
     - 10.7
     - 78.0
     - 10.7
   * - g21, g23
     - 2
     - 85.3
     - 19.4
     - 105.6
     - 19.5
   * - g32, g3t
     - 3
     - 58.8
     - 9.2
     - 72.2
     - 9.1

Nodes 1, 2 and 3 give 42.8 %, 38.8 % and 18.4 % of the output power at tt. Because every cell contributes
through the same ratio of noise current to Gm, no single position carries the row.

Attempts
^^^^^^^^

Each attempt changed the schematic of gm_cell of 085ed05 as listed, on branch noise, and none was committed.
The figures are from `signoff sim signoff/achora.toml BENCH --corner CORNER --schematic` (gm_loops with
--samples 0). The reference is the schematic of 085ed05.

1. Assistant tails from 4 to 5 uA (xpta and xptb 8/1 instead of 6.4/1, 3.4 to 4.1 uA at tt on the schematic).
   Each assistant's input pair gains transconductance for its noise, and each cell draws 1.3 to 1.5 uA more
   (gm_loops supply_ua, ss_hot and ff_cold). Degenerating the mirrors was tried first, on a copy of the
   breakdown deck with a scratch cell (8/20 mirrors on 147 kOhm sources). It cut the cell's noise current over
   the band by 4 % at tt and 6 % at ff_cold and not at all at 1 MHz, because the mirror's source capacitance
   bypasses the resistors there. Wider inputs (84/1.43) cut it by 1 % at tt and 1.4 % at ff_cold.
2. Triode pair and replica at L = 3.2 um instead of 3 um (K lower by 6 %), so Vtune is 6 % higher for the same
   Gm and the channel conductance lower against it. gm_loops' sense copy of xm1a was set to the same length
   for the run.
3. Loads with less transconductance for their current: (a) pfet_01v8_lvt 36/3 with about 10 kOhm of source
   degeneration (res_high_po 0.35 by 10 um) and the cascode bias resistor xrb at 190 um, (b) pfet_01v8_lvt
   36/6 (gm/ID about 8 against 13) with xrb at 180 um. Lower gm/ID on the pfet_01v8 loads (48/4.5 and 36/6)
   left the replica cascode xm4a out of saturation at ss_cold (48/4.5: pm 0.34 V against xr at 0.19 V, on the
   scratch deck at Vtune 0.20 V), so both versions use lvt loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference
     - 1 (tails)
     - 2 (triode L)
     - 3a (loads)
     - 3b (loads)
   * - noise, tt (uVrms)
     - 193.8
     - 184.1
     - 184.8
     - 178.1
     - 181.8
   * - noise, ff_cold (uVrms)
     - 239.0
     - 223.9
     - 227.3
     - 224.7
     - 227.2
   * - model code, tt and ff_cold
     - 30, 14
     - 30, 14
     - 33, 17
     - 30, 14
     - 30, 14
   * - input_c_f, tt and ff_cold (fF)
     - 124.8, 116.2
     - 124.7, 116.2
     - 128.0, 119.6
     - 124.7, 116.2
     - 124.7, 116.2
   * - output_c_f, tt and ff_cold (fF)
     - 61.3, 56.9
     - 60.7, 56.3
     - 60.9, 56.6
     - 62.5, 56.9
     - 62.1, 56.9
   * - forward_c_f at 1 MHz, tt and ff_cold (fF)
     - 3.1, -0.9
     - 11.9, 7.1
     - 6.8, 1.7
     - 3.1, -0.9
     - 3.1, -0.9
   * - predicted edge, tt, 1 and 2 MHz (%)
     - +0.23, +0.07
     - -0.90, -2.99
     - -1.20, -2.31
     - +0.07, -0.18
     - +0.14, -0.08
   * - predicted edge, ff_cold, 1 and 2 MHz (%)
     - +0.81, -0.19
     - -0.33, -3.06
     - -0.50, -2.23
     - +0.73, -0.27
     - +0.76, -0.24
   * - assist_pm, ff_cold and ss_hot (deg)
     - 51.7, 55.1
     - 49.9, 55.7
     - 51.3, 54.8
     - 51.3, 54.4
     - 49.7, 53.7
   * - cmfb_pm, ff_cold and ss_hot (deg)
     - 72.7, 72.5
     - 72.6, 72.5
     - 72.2, 71.9
     - 73.2, 77.4
     - 69.8, 71.5
   * - dc_gain, ff_cold and ss_hot (dB)
     - 64.2, 59.9
     - 64.3, 59.9
     - 64.7, 60.3
     - 51.8, 31.3
     - 55.0, 41.6
   * - vdsat_margin, ss_hot (mV)
     - 44.8
     - 44.9
     - 30.0
     - 43.9
     - 43.2
   * - phase_error, ff_cold and ss_hot (deg)
     - -0.18, +0.34
     - +0.23, +0.67
     - -0.05, +0.57
     - -0.30, +0.28
     - -0.31, +0.24

The faster assistant of attempt 1 lags less, so the cross capacitors xcxa and xcxb over-cancel and forward_c_f
rises by 8 fF, which takes the second range's predicted edge to -3.06 % at ff_cold. Attempt 2 moves every code
up by three (gm_loops calibrates ss_hot to 254 mV against 237 mV, about three and a half codes), which takes a
third of the ten codes left above ss_hot, and 15 mV of the triode headroom there. Both versions of attempt 3
lose the cell's DC gain, by 18 to 29 dB at ss_hot, because the degeneration or the larger saturation voltage
of the load takes the headroom that the cascode needs within the 0.52 V at 1.62 V, and lvt loads have a larger
output conductance.

Attempts 1 and 2 together, with the cross capacitors cut from 147 to about 135 fF (8.02 um a side) to
re-centre the lag, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference
     - Tails, triode L, cross capacitors
   * - noise, tt, ff_cold and ss_hot (uVrms)
     - 193.8, 239.0, 157.2
     - 176.5, 213.9, 144.7
   * - model code, tt, ff_cold and ss_hot
     - 30, 14, 53
     - 33, 17, 57
   * - input_c_f, tt, ff_cold and ss_hot (fF)
     - 124.8, 116.2, 132.7
     - 122.0, 114.3, 128.6
   * - output_c_f, tt, ff_cold and ss_hot (fF)
     - 61.3, 56.9, 76.3
     - 60.4, 56.0, 75.3
   * - forward_c_f at 1 MHz, tt, ff_cold and ss_hot (fF)
     - 3.1, -0.9, 15.5
     - 8.8, 3.7, 21.5
   * - forward_c_f at 2 MHz, tt, ff_cold and ss_hot (fF)
     - -1.4, -4.1, 9.5
     - 6.1, 1.9, 18.1
   * - predicted edge, 1 MHz, tt, ff_cold and ss_hot (%)
     - +0.23, +0.81, -1.47
     - -1.03, -0.37, -0.83
   * - predicted edge, 2 MHz, tt, ff_cold and ss_hot (%)
     - +0.07, -0.19, -3.24
     - -2.57, -2.50, -4.27
   * - assist_pm, ff_cold and ss_hot (deg)
     - 51.7, 55.1
     - 49.9, 55.4
   * - cmfb_pm, ff_cold and ss_hot (deg)
     - 72.7, 72.5
     - 72.0, 71.8
   * - dc_gain, ff_cold and ss_hot (dB)
     - 64.2, 59.9
     - 64.7, 60.4
   * - vdsat_margin, ff_cold and ss_hot (mV)
     - 128.1, 44.8
     - 122.4, 30.0
   * - phase_error, ff_cold and ss_hot (deg)
     - -0.18, +0.34
     - +0.09, +0.62
   * - offset, tt, \|mean\| + 3 sigma of 30 samples (mV)
     - 17.6
     - 17.6
   * - idle supply, tt (uA)
     - 501.8 (code 30)
     - 510.7 (code 33)

The idle bench enters code 30 by pins, where the longer triode pair draws less, so the candidate's supply was
read with the bench's pins set to its own typical code 33 on a scratch copy (493.8 uA at code 30). The supply
with the master and the preamplifier biased was not run; the master cell would add about another 1.5 uA (one
cell's supply_ua in gm_loops), which is an estimate. THD and the calibrated edges (cal bench) were not run,
because the candidate was not kept. It lowers the noise by 9 to 10 % and still misses the row by 26 uVrms at
tt and 64 uVrms at ff_cold, while it takes 9 of the 18 uA left under the 520 uA cap, half of the triode
headroom at ss_hot and four codes of the range above ss_hot, and moves the cell's lag, on which the calibrated
edge is centred, by 5 to 6 fF at every corner (the second range's predicted edge reads -4.27 % at ss_hot).
Drawing it would lengthen the eight gates of the triode row (dummies included) in scripts/gm_cell_layout.py
from 3.0 to 3.2 um, widen the tails from 6.4 to 8 um, cut CROSS_SIDE from 8.38 to 8.02 um, and set gm_loops'
sense copy of xm1a to the same length.

What the floor would need
^^^^^^^^^^^^^^^^^^^^^^^^^

The row stays unmet. The best figure is 176.5 uVrms at tt and 213.9 uVrms at ff_cold (the candidate above,
schematic, not kept). On the present design, 239.0 uVrms at ff_cold must fall to 150, which is 39 % of the
output noise power. With the breakdown's spectra through the model, removing the assistant amplifiers' whole
share still leaves 150.4 uVrms at ff_cold (148.5 on the candidate). On the candidate the assistant's noise
power would have to fall to about a fiftieth, which would take tens of times its tail current, far beyond the
supply caps. Scaling the whole filter's impedance level (every cell's currents and widths and every ladder
capacitor by the same factor) lowers the output noise power in proportion, and the factor needed is 2.54 on
the present design and 2.03 on the candidate, which would add about 680 uA (about 450 uA on the candidate,
taking the eight ladder cells' 440 uA of the budget's estimate) to a circuit held within 520 uA with
calibration idle, and multiply the ladder's capacitor area by the same factor.

Supply with the master biased
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply is held to two figures of the project's own at tt: the whole circuit with calibration idle (the
idle bench, row supply_idle_budget) within 520 uA, so that the master cell and the preamplifier can stay
biased within the specification's 600 uA, and the whole circuit with them biased (row supply_biased). The
supply_biased bench (benches/supply_biased.sp) enters code 30 by pins, holds en_cal high through 1 Ohm
against the pin-mode stub's 50 Ohm to vss, runs the 200 kHz tone, and averages the supply from 10 to 15 us,
as the idle bench does, with the comparator not clocked. `signoff sim signoff/achora.toml supply_biased idle
--corner tt` on 80b3bb9 (extracted gm_cell, other blocks schematic) gave 563.7 uA biased and 502.1 uA idle.
A scratch run of the same deck with en_cal low read 497.0 uA, so the logic, which the idle bench runs and this
deck does not, accounts for about 5 uA. None of the changes above adds
current, so both rows keep these figures; a change that adds current to each cell adds it to the master too.

