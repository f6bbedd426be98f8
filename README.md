# CTDSM: continuous-time delta-sigma modulator on IHP SG13G2

A second-order, 2-bit continuous-time delta-sigma modulator for one receive
channel of an ultrasound beamformer. It converts a 3 MHz band at 200 MS/s
with 1.2 V sg13_lv devices of IHP SG13G2, for 62 dB SNDR on a -3 dBFS tone.
Full scale is 1.0 Vpp differential from a bench reference. Excess loop
delay is compensated digitally: a reference-switching matrix moves the
thresholds of the three comparators by half the previous output level, in
place of the active adder ahead of the quantizer.

## 1 Block diagram

The loop filter is a cascade of two active-RC integrators with
switched-resistor feedback DACs and one resonator resistor. The decoder
registers the code on the falling clock edge in five flip-flops and drives
the DACs, and through one buffer for each one-hot line and one for its
complement, the 24 cells of the matrix.

```
 VINP,VINN -- Rin --+-- INT1 (OTA1, C1) -- R12 --+-- INT2 (OTA2, C2) --+--> 3 comparators --+
                    ^   ^                         ^                     |      ^ REFPk,REFNk |
                    |   +------ Rg (resonator) ---|---------------------+      |             |
                  DAC1 (3 units)                DAC2 (3 units)           matrix 3 x 8 <- ladder
                    ^                             ^                            ^ SEL, SELB   |
                    +---------- DAC[2:0] ---------+-------- decoder (CLKB) ----+ <-----------+
                                                              |
 CLK --> clock buffer --> CLKC (comparators), CLKB (decoder)  +--> DOUT[1:0]
```

## 2 Results

The table below gives every row of the sign-off with its figures from one
run of `.ci/run` on a clean clone of commit d8feed2 (56.9 minutes on
8 cores). Every figure comes from the schematic with estimated wire loads.
Nothing is drawn or extracted yet, and no figure comes from the loop model
yet. The whole modulator runs on transistors at every corner in the DC
bench and at the typical corner in the sine bench. The sine figure is
not converged in the time step: the same deck gave 71.05 dB without the
100 ps step cap and 69.50 dB with a 50 ps cap (scratch runs, design note
3.12). The rows of the
project's own configuration follow the locked rows.

| Row | Limit | typ | ss_m20C_1v08 | ss_85C_1v08 | ff_m20C_1v32 | Bench | Status |
|---|---|---|---|---|---|---|---|
| sndr | ≥ 62 dB | | | | | model | not built, pending |
| sndr_mismatch | ≥ 56 dB | | | | | model | not built, pending |
| sndr_stretch | ≥ 68 dB | | | | | model | stretch, the model is not built |
| sndr_transistor | ≥ 62 dB | 66.77 | | | | sine | met |
| dc_error | ≤ 1 % FS | 0.391 | 0.521 | 0.391 | 0.651 | dc | met |
| model_agreement | ≤ 0.75 % FS | | | | | dc | not built, pending |
| offset_sigma_1 | ≤ 6 mV | 5.17 (sigma, 30 samples) | | | | offset | met on the schematic |
| offset_sigma_2 | ≤ 6 mV | 5.83 (sigma, 30 samples) | | | | offset | met on the schematic |
| offset_sigma_3 | ≤ 6 mV | 7.11 (sigma, 30 samples) | | | | offset | missed, pending |
| threshold_settling | ≤ 2.5 ns | 1.096 | 1.841 | 1.611 | 0.765 | settle | met on the schematic |
| ota1_ugb | ≥ 400 MHz | 663.9 | 472.8 | 490.2 | 903.0 | ota1 | met |
| ota1_pm | ≥ 55 deg | 76.0 | 78.0 | 79.4 | 71.7 | ota1 | met |
| ota1_cmfb_pm | ≥ 55 deg | 66.1 | 68.1 | 65.2 | 64.6 | ota1 | met |
| ota2_ugb | ≥ 250 MHz | 414.8 | 302.1 | 309.7 | 558.1 | ota2 | met |
| ota2_pm | ≥ 55 deg | 77.8 | 78.7 | 80.2 | 75.2 | ota2 | met |
| ota2_cmfb_pm | ≥ 55 deg | 69.5 | 71.0 | 68.1 | 68.4 | ota2 | met |
| bias_startup | ≤ 2 us | 0.042 | 0.049 | 0.074 | 0.043 | startup | met |
| power | ≤ 6 mW | 3.71 | | | | dc | met |
| decoder_bench | ≤ 0 | | | | | logic | not built, pending |
| decoder_reset | ≤ 0 | | | | | logic | not built, pending |
| decoder_setup_slack | ≥ 0 ns | | | | | flow | not built, pending |
| decoder_hold_slack | ≥ 0 ns | | | | | flow | not built, pending |
| decoder_route_violations | ≤ 0 | | | | | flow | not built, pending |
| ota1_swing_gain | ≥ 45 dB | 54.7 | 56.2 | 46.5 | 59.6 | ota1_swing | met |
| ota2_swing_gain | ≥ 45 dB | 53.1 | 53.5 | 44.9 | 57.7 | ota2_swing | missed at ss_85C_1v08, pending |
| matrix_tau | ≤ 0.35 ns | 0.244 | 0.339 | 0.292 | 0.217 | matrix | met |
| dc_bias_settled | ≤ 2 mV | 0.122 | 0.212 | 0.321 | 0.038 | dc | met |
| int2_swing | ≤ 300 mV | 259.3 | | | | sine | met |
| int1_swing | ≤ 300 mV | 174.2 | | | | sine | met |

The offset and settling rows of the specification judge the extracted
quantizer, so they are met here on the schematic alone. CI aims at 30
minutes and takes 56.9 minutes, with the sine bench on the critical path
(design review, section 3).

## 3 Use

Two commands do all set-up on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make signoff` | installs the Python packages, builds the decoder netlist from its RTL and runs `signoff run` on every configuration in `signoff/`, the main job |
| `make test` | installs the Python packages, builds the decoder netlist and runs the unit tests of the measurement code and the loop model |

`.ci/run` runs `make test`, then `make signoff`, and prints the open items
of `signoff/pending`. `make sweep` prints the loop-coefficient sweep over
RC products and loop delay, and `make pending` the open items.

The project needs these tools on the machine: `signoff`, the sign-off
command that judges every row of the specification, ngspice 45 with the
OSDI models of the kit, Yosys with read_slang, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3. The Makefile installs numpy, scipy, matplotlib
and pytest from PyPI. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## 4 Files

The design is kept as follows.

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: bias, ota1, ota2, loop_filter, dac, comparator, ladder, matrix, quantizer, clock_buffer, and the top level ctdsm |
| `rtl/decoder.sv`, `rtl/synth.tcl` | compensation decoder and its Yosys mapping onto sg13g2_stdcell (`make decoder` writes `build/decoder/decoder.spice`) |
| `benches/` | ngspice decks, one a bench |
| `ctdsm/` | measurement code of the benches (`python3 -m ctdsm.post`), the behavioural loop and the coefficient sweep |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, and planted faults under `tests/faults/` |
| `doc/` | design review table and design notes |

## 5 Open items

Every figure not yet met, and every part of the specification not yet
built, is listed in `signoff/pending` with its reason. Two rows are
missed on the schematic: offset_sigma_3 (7.11 mV) and ota2_swing_gain at
ss_85C_1v08 (44.9 dB). The loop model, the quantizer layout, the logic
bench and flow of the decoder and the datasheet are not built yet.
