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
