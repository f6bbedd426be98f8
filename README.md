# CTDSM: continuous-time delta-sigma modulator on IHP SG13G2

A second-order, 2-bit continuous-time delta-sigma modulator for one receive
channel of an ultrasound beamformer. It converts a 3 MHz band at 200 MS/s
with 1.2 V sg13_lv devices of IHP SG13G2, for 62 dB SNDR on a -3 dBFS tone.
Full scale is 1.0 Vpp differential from a bench reference, and the input
range across the band is -2 dBFS (design note 3.14). Each input drives
10.0 kohm into a virtual ground, so a source resistance R a side lowers
the gain by R / 10 kohm. The dc and sine benches drive each input through
50 ohm. Excess loop delay is compensated digitally: a reference-switching
matrix moves the thresholds of the three comparators by half the previous
output level, in place of the active adder ahead of the quantizer.

## 1 Block diagram

The loop filter is a cascade of two active-RC integrators with
switched-resistor feedback DACs and one resonator resistor. While RST_N
is low a transmission gate across each integrating capacitor holds both
integrators near rest, so that after a reset of any length the loop
starts within tens of millivolts of rest and leaves the reset code within
a few cycles (design note 2.17). The decoder registers the code on the
falling clock edge in five flip-flops and drives the DACs, and through
one buffer for each one-hot line and one for its complement, the 24 cells
of the matrix. Each DAC bit enters its unit through a receiver inverter,
so that its edges hardly follow the routed load. The IP carries 40 pF
of decoupling on AVDD and on DVDD, half of each behind 11 ohm, against
the resonance of the bond wires. The three
comparators are split-tail StrongARM latches, each input pair on a tail of
its own. The quantizer, with its matrix and ladder, is drawn from the
kit's PCells in 131.3 x 79.0 um (`doc/quantizer_layout.png`).

```
 VINP,VINN -- Rin --+-- INT1 (OTA1, C1) -- R12 --+-- INT2 (OTA2, C2) --+--> 3 comparators --+
                    ^   ^                         ^                     |      ^ REFPk,REFNk |
                    |   +------ Rg (resonator) ---|---------------------+      |             |
                  DAC1 (3 units)                DAC2 (3 units)           matrix 3 x 8 <- ladder
                    ^                             ^                            ^ SEL, SELB   |
                    +---------- DAC[2:0] ---------+-------- decoder (CLKB) ----+ <-----------+
                                                              |
 CLK --> clock buffer --> CLKC (comparators), CLKB (decoder)  +--> DOUT[1:0]
 RST_N --> decoder (reset code 3), reset gates across C1 and C2
```

## 2 Results

The table below gives every row of the sign-off as the report of one
run of `.ci/run` on a clean clone of commit 8ee1fee gives it, with an
empty HOME (2218 s on eight cores, SIGNOFF OPEN for the modulator with 30
of 35 rows passed and every failure on the pending list, SIGNOFF PASS for
the drawn quantizer): each row's worst figure, the corner that gave it,
and the range over the corners that the row runs at, rounded to four
digits. Its circuits and benches are those of 5d247d5, as are those of
later commits, which changed comments and documents alone. Every analog
figure of the modulator comes from the schematic with estimated wire
loads. The reference_settling row comes from the extracted quantizer.
The decoder's bench figures come from its RTL with the kit's cell models
in Icarus, and its slack and routing figures from the project's gate
netlist placed and routed by the OpenROAD flow, with the wire parasitics
that the flow extracts. No figure comes from the loop model yet. The rows
of the project's own configuration follow the locked rows. Design note
2.17 gives dc_error at each crossing of process, supply and temperature.

| Row | Limit | Worst figure | At | Range over the corners | Bench | Status |
|---|---|---|---|---|---|---|
| sndr | ≥ 62 dB |  |  |  | model | not built, pending |
| sndr_mismatch | ≥ 56 dB |  |  |  | model | not built, pending |
| sndr_stretch | ≥ 68 dB |  |  |  | model | stretch, the model is not built |
| sndr_transistor | ≥ 62 dB | 68.36 | typ | one corner | sine | met |
| dc_error | ≤ 1 % FS | 0.651 | typ | 0.5208 to 0.651 (4 corners) | dc | met |
| model_agreement | ≤ 0.75 % FS | | | | dc | not built, pending |
| offset_sigma_1 | ≤ 6 mV | 3.088 (sigma, 30 samples) | typ | one corner | offset | met on the schematic |
| offset_sigma_2 | ≤ 6 mV | 3.741 (sigma, 30 samples) | typ | one corner | offset | met on the schematic |
| offset_sigma_3 | ≤ 6 mV | 2.947 (sigma, 30 samples) | typ | one corner | offset | met on the schematic |
| threshold_settling | ≤ 2.5 ns | 1.87 | ss_85C_1v08 | 0.9484 to 1.87 (4 corners) | settle | met on the schematic; missed at ss_m20C_1v08 on the extracted quantizer behind the decoder with the top level's DAC loads, pending |
| ota1_ugb | ≥ 400 MHz | 459.2 | ss_m20C_1v08 | 459.2 to 863.7 (4 corners) | ota1 | met |
| ota1_pm | ≥ 55 deg | 69.34 | ff_m20C_1v32 | 69.34 to 77.41 (4 corners) | ota1 | met |
| ota1_cmfb_pm | ≥ 55 deg | 66.66 | ff_m20C_1v32 | 66.66 to 69.88 (4 corners) | ota1 | met |
| ota2_ugb | ≥ 250 MHz | 287.2 | ss_m20C_1v08 | 287.2 to 514.4 (4 corners) | ota2 | met |
| ota2_pm | ≥ 55 deg | 69.59 | ff_m20C_1v32 | 69.59 to 76.69 (4 corners) | ota2 | met |
| ota2_cmfb_pm | ≥ 55 deg | 67.11 | ff_m20C_1v32 | 67.11 to 70.16 (4 corners) | ota2 | met |
| bias_startup | ≤ 2 us | 0.06631 | ss_85C_1v08 | 0.01721 to 0.06631 (4 corners) | startup | met |
| power | ≤ 6 mW | 3.774 | typ | one corner | dc | met |
| decoder_bench | ≤ 0 | 0 | Icarus | one run | logic | met |
| decoder_reset | ≤ 0 | 0 | Icarus | one run | logic | met |
| decoder_setup_slack | ≥ 0 ns | -0.3644 | slow library, 5 % derate, port loads | one run | flow | missed, pending (design note 4.3) |
| decoder_hold_slack | ≥ 0 ns | 1.209 | fast library, 5 % derate | one run | flow | met |
| decoder_route_violations | ≤ 0 | 0 | routed | one run | flow | met |
| ota1_swing_gain | ≥ 45 dB | 49.68 | ss_85C_1v08 | 49.68 to 60.84 (4 corners) | ota1_swing | met |
| ota2_swing_gain | ≥ 45 dB | 47.86 | ss_85C_1v08 | 47.86 to 58.01 (4 corners) | ota2_swing | met |
| matrix_tau | ≤ 0.35 ns | 0.3471 | ss_m20C_1v08 | 0.2205 to 0.3471 (4 corners) | matrix | met |
| dc_error_slow_1v32 | ≤ 1 % FS | 0.5208 | ss_m20C_1v08 dvdd=1.32 vdd=1.32 | 0.5208 to 0.5208 (2 corners) | dc | met |
| dc_bias_settled | ≤ 2 mV | 0.7674 | typ | 0.0698 to 0.7674 (4 corners) | dc | met |
| int2_swing | ≤ 300 mV | 257.4 | typ | one corner | sine | met |
| int1_swing | ≤ 300 mV | 186.1 | typ | one corner | sine | met |
| dac_edge_charge | ≤ 0.33 fC | 0.4775 | ss_85C_1v08 | 0.1809 to 0.4775 (4 corners) | dac_edges | missed, pending |
| dac_vrefp_supply_order | ≤ 100 uA | 79.24 | ff_m20C_1v32 | 62.89 to 79.24 (4 corners) | dac_static | met |
| dac_gain_match | ± 0.25 % | -0.1897 | ff_m20C_1v32 | -0.1897 to 0.1461 (4 corners) | dac_static | met |
| dac1_unit0_mismatch | ≤ 0.12 % | 0.0515 (sigma, 30 samples) | typ dvdd=1.08 temp=-20 | one corner | dac_mismatch | met |
| dac1_unit1_mismatch | ≤ 0.12 % | 0.04155 (sigma, 30 samples) | typ dvdd=1.08 temp=-20 | one corner | dac_mismatch | met |
| dac1_unit2_mismatch | ≤ 0.12 % | 0.05165 (sigma, 30 samples) | typ dvdd=1.08 temp=-20 | one corner | dac_mismatch | met |
| reference_settling (quantizer) | ≤ 2.5 ns | 1.825 | ss_m20C_1v08 | 0.645 to 1.825 (4 corners) | reference_settling | met on the extracted layout |

In the same run the drawn quantizer (`signoff/quantizer.toml`) passed
DRC with no error and LVS with 214 devices and 58 ports matched, holds 10372 um2 and
1139 fF of extracted wiring, and its planted fault of two crossed ladder
taps was caught by LVS. The offset and settle rows of the specification
judge the extracted quantizer, so they are met here on the schematic
alone.

The transistor SNDR moves by a few dB with small changes of the
simulation's path, and most of that spread is the loop's own pattern
noise. The sine bench therefore prints, beside sndr_db, the behavioural
loop's figure for the same tone, phase and record (sndr_loop_db), and
the integrators' half differential peaks and common-mode excursions
beside the per-side peaks of int1_swing and int2_swing. The perturbed
512-code copies of design note 3.20 gave 68.3 to 77.0 dB on transistors
against 72.2 to 79.6 dB from the loop on the same records.

## 3 Use

Two commands do all set-up on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make signoff` | installs the Python packages, builds the decoder netlist from its RTL and the quantizer layout from its script, and runs `signoff run` on every configuration in `signoff/`, the main job |
| `make test` | installs the Python packages, builds the decoder netlist and runs the unit tests of the measurement code and the loop model |

`.ci/run` runs `make test`, then `make signoff`, and prints the open items
of `signoff/pending`. Alone on eight cores the clean-clone run of d397eee
took 1994 s and 94.8 core-minutes of CPU, the sine bench 32.4 of them
(design review, section 5), so a machine of two cores needs about
48 minutes. The same decks on another machine took 3973 s and
187.9 core-minutes, the sine bench 64.6 of them, which misses the budget
of 180 core-minutes and 60 for the longest bench; a machine of two cores
of that speed needs about 95 minutes, and the row ci_cpu_budget is on
the pending list. With the two dc runs of the row dc_error_slow_1v32
added since, the clean-clone run of f2ac804, alone on eight cores, took
2335 s and 144.7 core-minutes, the sine bench 37.9 of them (design
review, section 5), inside the budget; two cores of that speed would
need about 72 minutes. The studies below run outside CI, each writing
`build/studies/NAME.txt`, and their figures are recorded in the design
notes.

| Command | What it runs |
|---|---|
| `make sweep` | the loop-coefficient sweep over RC products and loop delay (behavioural loop) |
| `make perturbed` | 512-code copies of the sine deck at the four locked corners, as committed and with the clock duty, the clock edge and the tone phase perturbed, and copies of the dc deck, with the CPU time of each run |
| `make range` | shortened sine decks at ss_85C_1v08 for the integrator peaks against amplitude and frequency |
| `make crossed` | each block's shortest bench at the crossed corners of `signoff/studies/crossed.toml`, the sine deck at ss_bcs_85C_1v08, and the drawn quantizer's reference_settling bench on its extracted netlist at the same corners (`signoff/studies/crossed_quantizer.toml`) |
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
the project row dac_edge_charge is missed at ss_85C_1v08 and
ff_m20C_1v32 (design note 2.12). At the crossed corners, outside CI,
dac_edge_charge misses its limit at 85 C and 1.08 V, and the sine deck
at ss_bcs_85C_1v08 takes INT2 to 304.4 mV a side against the 300 mV of
int2_swing for under a nanosecond after the clock edges (design note
3.18); every other row of the study is met there. The 512-code sine
copies of `make perturbed`, with the reset gates of the integrators, gave
as little as 59.4 dB on transistors at ss_85C_1v08 against 62 dB, and
the cause is not isolated (design note 2.17, listed as
perturbed_sndr_ss).
Under the chip's port loads the decoder misses its setup budget by
0.364 ns at the slow library (design note 4.3). The settle row fails at
ss_m20C_1v08 on the extracted quantizer with the chip's DAC loads, from
the same late selects as decoder_setup_slack (design note 5.1), and is
listed as threshold_settling_extracted. The offset rows are not yet
judged on the extracted quantizer. The loop model, its rows and planted
fault, and the datasheet are not built yet.
