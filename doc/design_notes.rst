Design notes
============

Each failure met while building Achora is kept here with its cause and its fix. Figures name the run that
made them and their source (schematic, model or extracted layout).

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
earlier figure added the lead of the output conductance and hid the lag.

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
