# CTDSM: continuous-time delta-sigma modulator on IHP SG13G2

A second-order, 2-bit continuous-time delta-sigma modulator for one receive
channel of an ultrasound beamformer. It converts a 3 MHz band at 200 MS/s
with 1.2 V sg13_lv devices of IHP SG13G2, for 62 dB SNDR on a -3 dBFS tone.
Full scale is 1.0 Vpp differential from a bench reference, and the input
range across the band is -2 dBFS (design note 3.14). Excess loop
delay is compensated digitally: a reference-switching matrix moves the
thresholds of the three comparators by half the previous output level, in
place of the active adder ahead of the quantizer.

## 1 Block diagram

The loop filter is a cascade of two active-RC integrators with
switched-resistor feedback DACs and one resonator resistor. The decoder
registers the code on the falling clock edge in five flip-flops and drives
the DACs, and through one buffer for each one-hot line and one for its
complement, the 24 cells of the matrix. Each DAC bit enters its unit
through a receiver inverter, so that its edges hardly follow the routed
load. The IP carries 40 pF of decoupling on AVDD and on DVDD, half of each
behind 11 ohm, against the resonance of the bond wires.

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

The table below gives every row of the sign-off with its figures from
one run of `.ci/run` on a clean clone of commit d8feed2, before the
OTA2, bias, DAC, clock buffer and package changes of this revision. The
rows changed since then name the bench run of this revision that gave
their figures, and the design notes give the others (notes 2.8 and 2.11
to 2.14, 3.14 to 3.18). Every analog figure comes from the schematic
with estimated wire loads. The decoder's bench figures come from its
RTL with the kit's cell models in Icarus, and its slack and routing
figures from the decoder routed by the OpenROAD flow, with the wire
parasitics that the flow extracts. No analog block is drawn or
extracted yet, and no figure comes from the loop model yet. The whole modulator runs on transistors at every corner in
the DC bench and at the typical corner in the sine bench, behind a
package model of its supplies. The rows of the project's own
configuration follow the locked rows.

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
| decoder_bench | ≤ 0 | 0 (4020 checks) | | | | logic | signoff sim on 2c2df84, met |
| decoder_reset | ≤ 0 | 0 | | | | logic | signoff sim on 2c2df84, met |
| decoder_setup_slack | ≥ 0 ns | 3.011 (slow library, 5 % derate) | | | | flow | signoff sim on 73454b6, met |
| decoder_hold_slack | ≥ 0 ns | 1.010 (fast library, 5 % derate) | | | | flow | signoff sim on 73454b6, met |
| decoder_route_violations | ≤ 0 | 0 | | | | flow | signoff sim on 73454b6, met |
| ota1_swing_gain | ≥ 45 dB | 54.7 | 56.2 | 46.5 | 59.6 | ota1_swing | met |
| ota2_swing_gain | ≥ 45 dB | 53.1 | 53.5 | 44.9 | 57.7 | ota2_swing | 54.16, 54.71, 47.86 and 58.01 dB after design note 2.8 (signoff sim on 43b8331), met |
| matrix_tau | ≤ 0.35 ns | 0.244 | 0.339 | 0.292 | 0.217 | matrix | met |
| dc_bias_settled | ≤ 2 mV | 0.122 | 0.212 | 0.321 | 0.038 | dc | met |
| int2_swing | ≤ 300 mV | 259.3 | | | | sine | met |
| int1_swing | ≤ 300 mV | 174.2 | | | | sine | met |
| dac_edge_charge | ≤ 0.33 fC | 0.181 | 0.033 | 0.478 | 0.398 | dac_edges | signoff sim on b48d245, missed, pending |
| dac_vrefp_supply_order | ≤ 100 uA | 70.0 | 64.0 | 62.9 | 79.2 | dac_static | signoff sim on b48d245, met |
| dac_gain_match | ± 0.25 % | -0.077 | 0.146 | 0.107 | -0.190 | dac_static | signoff sim on b48d245, met |
| dac1_unit0_mismatch | ≤ 0.12 % | 0.051 (sigma, 30 samples, 1.08 V, -20 C) | | | | dac_mismatch | signoff sim on b48d245, met |
| dac1_unit1_mismatch | ≤ 0.12 % | 0.042 (sigma, 30 samples, 1.08 V, -20 C) | | | | dac_mismatch | signoff sim on b48d245, met |
| dac1_unit2_mismatch | ≤ 0.12 % | 0.052 (sigma, 30 samples, 1.08 V, -20 C) | | | | dac_mismatch | signoff sim on b48d245, met |

The offset and settling rows of the specification judge the extracted
quantizer, so they are met here on the schematic alone. The sine figure
carries about 2.5 dB of numerical spread (design note 3.12). Tighter step
control gave a higher figure in every run so far (66.77 dB at reltol 1e-3
against 67.59 dB at 1e-4, with the netlists of e096380), which makes the
CI figure probably, not provably, a lower bound. A run of the present
netlists at a tighter tolerance has not been made (design note 3.17).

## 3 Use

Two commands do all set-up on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make signoff` | installs the Python packages, builds the decoder netlist from its RTL and the quantizer layout from its script, and runs `signoff run` on every configuration in `signoff/`, the main job |
| `make test` | installs the Python packages, builds the decoder netlist and runs the unit tests of the measurement code and the loop model |

`.ci/run` runs `make test`, then `make signoff`, and prints the open items
of `signoff/pending`. The studies below run outside CI, each writing
`build/studies/NAME.txt`, and their figures are recorded in the design
notes.

| Command | What it runs |
|---|---|
| `make sweep` | the loop-coefficient sweep over RC products and loop delay (behavioural loop) |
| `make perturbed` | 512-code copies of the sine deck at the four locked corners, as committed and with the clock duty, the clock edge and the tone phase perturbed, and copies of the dc deck, with the CPU time of each run |
| `make range` | shortened sine decks at ss_85C_1v08 for the integrator peaks against amplitude and frequency |
| `make crossed` | each block's shortest bench at the crossed corners of `signoff/studies/crossed.toml`, and the sine deck at ss_bcs_85C_1v08 |
| `make logic` | the decoder testbench in Icarus, as the logic bench runs it |
| `make flow` | the decoder through the stock OpenROAD flow, as the flow bench runs it |
| `make layout` | the quantizer layout, `build/layout/quantizer.gds` |
| `make picture` | `doc/quantizer_layout.png` from that layout |
| `make pending` | the open items |

The project needs these tools on the machine: `signoff`, the sign-off
command that judges every row of the specification, ngspice 45 with the
OSDI models of the kit, Yosys with read_slang, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, KLayout's Python module in
the interpreter that `$PYTHON_EXE` names, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3. `.ci/run` installs Icarus Verilog from
Debian where it is missing. The Makefile installs numpy, scipy, matplotlib
and pytest from PyPI. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## 4 Files

The design is kept as follows.

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: bias, ota1, ota2, loop_filter, dac, comparator, ladder, matrix, quantizer, clock_buffer, and the top level ctdsm |
| `rtl/decoder.sv`, `rtl/synth.tcl` | compensation decoder and its Yosys mapping onto sg13g2_stdcell (`make decoder` writes `build/decoder/decoder.spice`) |
| `rtl/decoder_tb.sv`, `rtl/decoder_tb.sh` | self-checking decoder testbench with its reset test |
| `rtl/flow/` | ORFS configuration, constraints and slack report of the decoder, which place and route the project's own gate netlist (`ctdsm/flow.py` runs them into `build/flow`) |
| `layout/` | KLayout script of the quantizer from the kit's PCells, and the script that draws its picture |
| `benches/` | ngspice decks, one a bench, and the supply, reference and clock fixture of the modulator decks |
| `ctdsm/` | measurement code of the benches (`python3 -m ctdsm.post`), the behavioural loop, the coefficient sweep and the studies |
| `signoff/` | sign-off configurations of the modulator (`ctdsm.toml`, kind models) and of the drawn quantizer (`quantizer.toml`, kind analog), the locked limits, the pending list, and under `studies/` the crossed corners |
| `tests/` | unit tests, and planted faults under `tests/faults/` |
| `doc/` | design review table, design notes and the layout picture |

## 5 Open items

Every figure not yet met, and every part of the specification not yet
built, is listed in `signoff/pending` with its reason. On the schematic,
offset_sigma_3 and the project row dac_edge_charge are missed, and at the
crossed corners ota1_cmfb_pm, ota1_swing_gain and dac_edge_charge miss
their limits at 85 C and 1.08 V (design note 3.18). CI runs past its CPU
budget of 180 core-minutes and 60 for the sine bench, which takes more
than 60 minutes of CPU under gear (design review, section 5). The
flow bench adds about 2 minutes of CPU. The loop model, the quantizer
layout and the datasheet are not built yet. The decoder's routed netlist comes from the flow's own synthesis
and is not yet the gate netlist that the transistor benches simulate
(design note 4.2).
