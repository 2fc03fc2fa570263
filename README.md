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

## Results

RESULTS_TABLE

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
