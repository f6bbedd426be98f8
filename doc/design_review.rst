.. ----------------------------------------------------------------------
.. design_review.rst    Review findings and the runs that cover them
.. ----------------------------------------------------------------------

Design review
=============

1 Findings on the architecture
------------------------------

The architecture was reviewed before any circuit was designed, by working
concrete cases at the worst corners. Each finding below changed the plan.
The table gives the failing case, its severity, the fix and the test or run
that now covers it, with the result of that run. Figures marked *model*
come from the behavioural loop. The others come from the schematic
benches of the CI sign-off run on a clean clone (``.ci/run``), with
estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, result
   * - R1
     - high
     - The NTF peak at ff_m20C_1v32 (RC products at 0.80 of nominal) rose
       near 9, so SQNR fell to 52-60 dB and INT2 swung past 0.4 V a side.
     - Coefficients chosen over RC 0.80-1.22 and loop delay 0.53-0.68 Ts
       (k1 0.45, k2 1.05, g 0.004, k0 0.5).
     - ``make sweep`` (*model*, ideal integrators, -3 dBFS at 903 kHz):
       worst SQNR 64.2 dB at RC 0.80 with 0.68 Ts, 69.0 dB at typical.
       dc_error at all four corners.
   * - R2
     - high
     - UGB scales with 1/(RC) and falls to 0.82 of typical at the ss
       corners, below the 400 MHz row for a 500 MHz design.
     - Typical targets raised to 550 MHz (OTA1) and 340 MHz (OTA2).
     - ota1_ugb and ota2_ugb at all four corners, see section 2.
   * - R3
     - high
     - Short-channel matrix switches have no overdrive at the 0.49-0.71 V
       taps at ss_m20C_1v08.
     - Long-channel transmission gates (L 0.35 um), PMOS wells on TAP7.
     - Bench ``matrix`` (switch resistance against tap voltage, 0.45 to
       0.75 V): tau 0.339 ns at ss_m20C_1v08 against 0.35 ns (row
       matrix_tau), worst switch resistance 2.76 kohm, and 0.22 to
       0.29 ns at the other corners.
   * - R4
     - high
     - Clock to select after a register with decoding behind it is
       0.84-1.1 ns at the slow corner, which leaves the matrix 1.4 ns.
     - Decoding ahead of the register, selects and DAC bits registered
       directly, DOUT encoded from the registered DAC bits.
     - threshold_settling, timed from the decoder clock pin, in the CI
       run of d8feed2: 1.84 ns at ss_m20C_1v08, 1.61 ns at ss_85C_1v08,
       1.10 ns at typical and 0.76 ns at ff_m20C_1v32.
   * - R5
     - high
     - Ramp-based offset runs of 60 quantizer samples need about 33
       core-hours.
     - Bisection of each threshold within one run.
     - CPU-time table in section 5.
   * - R6
     - medium
     - The DC window could open while the bias was still starting.
     - Reset released at 0.2 us, after the bias has started, in the
       middle of a CLK low phase, and checked in the bench.
     - Row dc_bias_settled (OTA1 bias node between reset release and the
       end of the window): at most 0.32 mV at every corner in the CI run
       of d8feed2, against 2 mV.
   * - R7
     - medium
     - The plan used rhigh matching for rppd, so DAC1 was oversized, and
       the DAC1 body capacitance on the OTA1 summing node was not budgeted.
     - DAC1 units of 2 um x 230 um, their capacitance part of the OTA1
       load.
     - Benches ``ota1`` and ``ota2`` load each OTA with the real loop
       filter, DAC units, the other integrator and the comparators. The
       kit model gives about 27 fF a unit end, not the 0.14 pF estimated.
   * - R8
     - medium
     - Data-weighted averaging later moves a reference by five taps in one
       cycle.
     - Matrix sized for tau 0.35 ns now.
     - threshold_settling with the 3-to-0 and 0-to-3 steps first.
   * - R9
     - medium
     - INT2 swings 0.15 V a side at typical and up to 0.28 V at the worst
       crossing.
     - OTA2 and the comparator inputs sized for 0.3 V a side.
     - Rows int2_swing and int1_swing from the sine bench at typ in the CI
       run of d8feed2: 259 mV (INT2) and 174 mV (INT1) a side, both met.
       Model worst crossing 4.05 LSB (253 mV a side) from ``make sweep``.

2 Findings of the second review
-------------------------------

A second reading of the plan found four more cases. Each is kept as a row
of the project's configuration or a change to a bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by, result
   * - S1
     - At AVDD = 1.08 V an integrator output at 0.90 V leaves the OTA with
       little gain, and no row showed the loss on a -3 dBFS tone.
     - Both OTAs hold their gain to 0.3 V a side at 1.08 V. Gain against
       output voltage is measured at every corner.
     - Rows ota1_swing_gain and ota2_swing_gain (least gain over 0.3 V a
       side, at least 45 dB): least 46.5 dB (OTA1) and 47.9 dB (OTA2, ``signoff sim`` on
       43b8331), both at ss_85C_1v08.
       The swing benches print the gain to 0.45 V a side for the model,
       which is not built yet.
   * - S2
     - One offset figure a sample for three comparators passes a true sigma
       of 10 mV, whether it is the worst or the mean of the three.
     - Each comparator's signed offset is its own figure, each held to
       6 mV.
     - Rows offset_sigma_1, offset_sigma_2 and offset_sigma_3 (lowest,
       middle and highest threshold): 30 samples in the CI run of
       d8feed2 gave 5.17, 5.83 and 7.11 mV on the schematic. The first
       two are met, and offset_sigma_3 stays on the pending list.
   * - S3
     - A tone at 1.001 MHz puts its third harmonic just outside 3 MHz, so
       SNDR does not count it.
     - Tone at bin 5 of 1088 (919 kHz) in the sine bench, bin 37 of 8192
       (903 kHz) in the loop sweep. The third harmonic and its Hann
       leakage lie inside the band.
     - ``tests/test_measure.py`` counts a third harmonic at bin 15 of 1088
       in full.
   * - S4
     - A fast supply ramp can start the bias through its own capacitance,
       so a dead start-up branch passes.
     - The start-up bench also ramps in 1 ms and starts from the
       zero-current state at full supply.
     - bias_startup, worst of the three cases: 0.074 us at ss_85C_1v08, the worst case of the
       three, against 2 us.

   * - S5
     - Registering all 24 selects takes 27 flip-flops, and 27 flip-flops
       with their gates cost about 2.1 s of CPU a clock cycle, so the sine
       bench alone would pass its time limit and CI's aim.
     - Only the one-hot lines that the DAC bits do not give are registered
       besides the DAC bits, five flip-flops in all.
     - Design note 2.7: 580 transistors in the whole modulator. CPU time
       of every bench in section 5.

3 Findings on the revision
--------------------------

The revised decoder, timing, headroom, cost, tone, start-up and offset
parts were read once more against the specification. The table gives the
five findings and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by, result
   * - T1
     - Output stages sized for 0.15 V of saturation at ss_m20C_1v08 need
       about 0.3 V at ss_85C_1v08, because the constant-gm bias raises
       the overdrive as mobility falls, so the swing stops near 0.8 V.
     - Headroom sized at ss_85C_1v08, gain at 0.3 V a side held to 45 dB
       at every corner by a project row.
     - Rows ota1_swing_gain and ota2_swing_gain at all four corners,
       least 46.5 dB (OTA1) and 47.9 dB (OTA2, design note 2.8).
   * - T2
     - Timed from the start of a 1 ms ramp, the slowest start reads about
       1000 us against 2 us.
     - Each start is timed from the supply reaching 98 % of its final
       value, or from the release of the forced state. A start that never
       comes fails the bench.
     - bias_startup at all four corners (the startup bench, three cases).
   * - T3
     - One-hot lines straight from a dfrbp_1 into six switch gates settle
       in 2.7 to 3.2 ns at the slow corner.
     - Each line and its complement through one sg13g2_buf_4.
     - threshold_settling at all four corners, worst 1.84 ns at
       ss_m20C_1v08 on the schematic (CI run of d8feed2).
   * - T4
     - Seven flip-flops and their buffers put the modulator near 580
       transistors and the sine bench near 21 minutes, not counting the
       regeneration steps.
     - Five flip-flops, the sine bench started from its operating point,
       its time limit set from a timed run.
     - The CPU-time table of section 5.
   * - T5
     - A comparator resolving at the register edge, or a reset released
       near a CLKB fall, can leave two one-hot lines both off or both on,
       which moves all three thresholds.
     - RST_N is released in the middle of a CLK low phase in the dc and
       sine benches. A settle case 10 uV from a threshold is still to be
       added.
     - The dc and sine benches (release at 201.25 ns and 21.25 ns). The
       settle bench has no level 10 uV from a threshold yet.

4 Findings on the first landing
-------------------------------

The design at e096380 was read as netlists and benches, and the whole
modulator was run at the typical corner under conditions that no bench
used. The table gives each finding, its fix and the run that covers it.
Every figure comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 28 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, result
   * - U1
     - high
     - A copy of the sine deck with the clock high time 10 % shorter
       stopped at 3.36 us with a time step too small, on a path that the
       committed run did not take.
     - The cause is a Newton iterate that runs into NaN in the kit's
       PSP103, which has no step limiting (design note 3.11). Both
       modulator decks now use gear with the 100 ps step cap, which also
       damps the package resonance.
     - ``make perturbed`` (design note 3.15): the dc deck ran through
       under four perturbations at the four corners, and the sine deck
       under four at typ (67.68 to 70.80 dB), the shorter clock high
       time among them.
   * - U2
     - high
     - The DAC1 edges cancelled their rise-fall skew at the estimated
       40 fF of DAC wire alone, about 0.56 ps a fF.
     - A receiver inverter at 0.45 DVDD in front of each unit, where the
       flip-flop's rising and falling edges arrive equally late per fF.
     - Row dac_edge_charge at every corner: the spread between 20 and
       80 fF fell from 0.94-2.57 fC to 0.02-0.26 fC, but the fixed skew
       over the corners leaves 0.478 fC at ss_85C_1v08 against 0.33 fC
       after three attempts (design note 2.12), pending.
   * - U3
     - medium
     - XCK coupled 0.4 of an AVDD disturbance into the bias gate line.
     - XCK removed. VN carries about 1 pF of gate, so no capacitor to
       AVSS was added.
     - Design note 2.11: VN follows AVDD by 0.039 at 8 MHz. bias_startup
       at every corner (startup case c, the start-up branch alone).
   * - U4
     - medium
     - The DAC PMOS wells on DVDD were forward biased from VREFP while
       DVDD was low: 6.9 mA from VREFP at ss_85C_1v08.
     - A two-PMOS selector holds the wells at the higher of VREFP and
       DVDD.
     - Row dac_vrefp_supply_order (bench dac_static, DVDD ramped under
       live references): 63 to 79 uA at every corner, the unit resistors
       alone.
   * - U5
     - medium
     - The OTA benches held the comparators in reset, the settle bench
       loaded each DAC net with 13 fF, and the offset bench drove the
       comparators from 50 ohm.
     - The OTA benches hold the quantizer in evaluation, the heavier
       load (169 fF against 37 fF a side, design note 2.10).
     - ota1 and ota2 rows at every corner. The settle and offset benches
       are not yet changed.
   * - U6
     - medium
     - Every supply of the dc and sine benches was ideal, and the IP had
       no decoupling of its own.
     - 2 nH and 0.15 ohm in each supply and ground pin in the benches,
       and 40 pF on AVDD and on DVDD in the top level, half of it behind
       11 ohm to damp the package resonance (design note 3.16).
     - dc at typ with the package: 0.39 % of full scale and 3.69 mW
       (``signoff sim`` on 8c83031).
   * - U7
     - low
     - The transistor SNDR moved by about 4 dB with the step control.
     - None yet. The run at a tighter tolerance did not finish in this
       revision (design note 3.17).
     - Open.
   * - U8
     - low
     - The CLKB stage was sized for 27 flip-flop clock pins.
     - CLKB stage and predriver sized for five pins and 30 fF.
     - threshold_settling at every corner: 1.10 ns at typ and 1.84 ns at
       ss_m20C_1v08 (``signoff sim`` on 8c83031).
   * - U9
     - low
     - The DAC switch added 0.5 % to each 30 kohm unit.
     - Switches twice as wide and DAC1 units 230.5 um long.
     - Row dac_gain_match: -0.19 to +0.15 % over the corners (design
       note 2.14).
   * - U10
     - medium
     - A -1 dBFS tone at 2.76 MHz took INT2 to 432 mV a side at typ.
     - The input range is stated as -2 dBFS across the band.
     - ``make range`` at ss_85C_1v08 (design note 3.14): -2 dBFS at
       2.60 MHz gives 232 mV, -1 dBFS 428 mV.

The changed lines of the OTA1 fault patch kept a comment on the loop
crossing that was false for the patched capacitor. They now say that the
29 fF is a tenth of what the crossing needs, and the patch still fails
ota1_pm (13.8 deg at typ in a scratch copy).

5 CPU time of the benches
-------------------------

The clean-clone CI run of d397eee ran alone on the eight cores and took
1994 s. ``/usr/bin/time`` around the whole run counted 5657 s of user
and 29 s of system time, 94.8 core-minutes against the budget of 180.
The CPU time of each simulation was sampled from the process table every
3 s, which accounts for 91 of those minutes. The table gives the CPU time
of the runs of each bench and the number of runs that CI makes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Bench
     - CPU time
     - Runs in CI
     - Note
   * - sine
     - 1943 s
     - 1
     - whole modulator, 5.625 us from the operating point, gear, 50 ps cap
   * - dc
     - 2179 s in all, 611 s at most
     - 4
     - whole modulator, 1.66 us from a supply ramp
   * - offset
     - 641 s in all, 24 s at most
     - 30
     - bisection of each comparator's threshold
   * - dac_edges
     - 301 s in all
     - 4
     - three wire loads behind a decoder flip-flop
   * - settle
     - 210 s in all
     - 4
     - quantizer, decoder and clock buffer
   * - reference_settling
     - 91 s in all
     - 4
     - extracted quantizer
   * - ota1, ota2, swing, startup, matrix, dac_static, dac_mismatch, faults
     - about 70 s in all
     - 4 a corner bench, 30 samples
     - AC, DC and short transients
   * - flow, logic, layout
     - about 30 s in all
     - 1 each
     - OpenROAD, Icarus and KLayout

The sine bench, the longest, takes 32.4 minutes of CPU against its limit
of 60. On a machine of two cores the run takes about half of the sum,
near 48 minutes of wall time, inside the two hours. On eight cores the
sine bench sets the wall time, and the aim of 30 minutes is missed by
about 3 minutes.

The same decks, on the netlists of 4590b19 as in the run of d397eee,
ran as ``.ci/run`` in a clone of 93dd054 made by hand and run as CI
runs it, alone on the eight cores of another machine (an empty HOME,
CI=true, nothing else running). It took
3973 s, and ``/usr/bin/time`` counted 11229 s of user and 46 s of system
time, 187.9 core-minutes. The process-table samples every 3 s give the
sine bench 3877 s (64.6 minutes), the dc bench 4411 s in all and 1272 s
at most, the offset bench 1194 s, dac_edges 648 s, settle 436 s and
reference_settling 216 s: each about twice its figure above, with the
same sndr_transistor (66.797 dB) and dc_error (0.391 to 0.651 %). On
that machine the budget is missed, 187.9 against 180 core-minutes and
64.6 against 60 minutes for the sine bench, and ci_cpu_budget stands
in the pending list again. Two cores of that speed would take about
half the sum, near 95 minutes, inside the two hours (an estimate: no
run on two cores was made). The budget's figures depend on the
machine, and neither run is taken as the one that holds; the cost of
the dc and sine decks has not been cut.

Since 5d247d5 CI runs the dc deck at six corners, two more for the row
dc_error_slow_1v32. The ci-clean-run of f2ac804 ran under
``/usr/bin/time``, alone on the eight cores of the machine that ran
the ``signoff sim`` runs of design note 2.17 (an empty HOME, CI=true,
nothing else running but a sampler of the process table every 3 s). It took 2335 s, and 8645 s of user
and 39 s of system time, 144.7 core-minutes. The samples give the sine
bench 2272 s (37.9 minutes), the dc bench 4449 s in all and 818 s at
most, the offset bench 865 s, dac_edges 373 s, settle 245 s and
reference_settling 104 s. On that machine the budget holds, 144.7
against 180 core-minutes and 37.9 against 60 minutes for the sine
bench, and two cores would take about half the sum, near 72 minutes
(an estimate: no run on two cores was made). On the machine of the
93dd054 run it is missed, so ci_cpu_budget stays on the pending list.

6 Findings on the corners landing
---------------------------------

The design at 89eb8e6 was read as netlists and benches, its CI was
repeated on two clean clones, and the whole modulator was run under
conditions that no bench uses. The table gives each finding, its fix and
the run that covers it. Figures come from the schematic unless the row
says extracted, and from the model only where it says so.

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 28 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, result
   * - V1
     - high
     - The sine deck cut to 500 codes stopped with a time step too small
       at ss_m20C_1v08 in six of six perturbed copies under gear with the
       100 ps cap, with rppd vmax warnings just before each stop.
     - The step cap is 50 ps in the dc and sine decks, and each pad of
       the package model carries 0.5 pF, so that the node between a bond
       wire and its pad has a capacitance of its own (design note 3.20).
     - ``make perturbed`` on the netlists of the CI run of f3cd056
       (design note 3.20): 16 sine copies of 512 codes, four at each
       locked corner, and six dc copies all ran through, with no vmax
       warning inside a transient. The CI run of f3cd056 ran the dc
       deck at the four corners and the sine deck at typ.
   * - V2
     - high
     - The settle bench loads each DAC net with one small inverter, and
       the selects of codes 0 and 3 come from the DAC flip-flops' QN;
       with both DAC receivers and 40 fF a net, settling at ss_m20C_1v08
       rose from 1.84 to 2.07 ns.
     - Not done yet. The same path sets the decoder's worst setup slack
       (V3), and both wait for the netlist change that gives those
       selects flip-flops of their own.
     - Open. threshold_settling is met on the schematic with the present
       settle bench (design note 2.16), and fails at ss_m20C_1v08 on the
       extracted quantizer behind the decoder with the chip's DAC loads
       (design note 5.1), listed as threshold_settling_extracted.
   * - V3
     - medium
     - The SDC gave every port 1 ns, and the flow synthesised the RTL
       itself, so it routed 40 port buffers and other cells than the
       simulated netlist.
     - The chip's budget and port loads in the SDC, and the project's
       gate netlist placed and routed as it is (design note 4.3).
     - Flow bench: the routed cells equal ``decoder.spice`` (33 cells,
       no clock tree cell), no route violation, hold +1.209 ns, setup
       -0.364 ns at the slow library under the port loads, so
       decoder_setup_slack is listed as missed.
   * - V4
     - medium
     - The DAC switches move 0.50 to 1.23 ns after the register edge, a
       loop delay of 0.60 to 0.75 Ts, past the 0.53 to 0.68 Ts that the
       coefficients were chosen for.
     - Not done yet. The sweep points at k0 = 0.75 with new ladder taps,
       which changes the ladder, the matrix and the layout.
     - ``python3 -m ctdsm.sweep --td 0.60 0.65 0.70 0.75`` (*model*,
       ideal integrators): worst 59.2 dB at RC 0.80 with 0.75 Ts and at
       least 65.5 dB at RC 0.90 to 1.22. With ``--k0 0.75`` the worst is
       65.5 dB, at RC 1.22 with 0.70 Ts.
   * - V5
     - medium
     - The decoupling dampers were 4.8 ohm, not 11 ohm, and the supply
       impedance peaked at 68.7 ohm near 399 MHz.
     - XRAV and XRDV 3.1 um long, 10.95 ohm at typ (design note 3.16).
     - .ac of the package and decoupling at typ: 39.2 ohm near 413 MHz.
       The dc and sine benches run with them.
   * - V6
     - low
     - int1_swing and int2_swing took the per-side peak, which holds the
       comparator kickback on the common mode.
     - The sine bench prints half the differential peak and the largest
       common-mode excursion beside each row.
     - ``tests/test_post.py``, and the sine bench in CI.
   * - V7
     - medium
     - Most of the spread of the transistor SNDR is the loop's own
       pattern noise, not numerical error.
     - The sine bench prints sndr_loop_db, the behavioural loop on the
       same tone, phase and record, beside sndr_db.
     - ``tests/test_post.py`` (tone amplitude and phase of the loop's
       codes), the sine bench in CI and the perturbed copies.
   * - V8
     - medium
     - README's results table mixed runs.
     - The table now comes from one clean-clone run of one commit.
     - README, section 2.
   * - V9
     - low
     - The CPU figures of ci_cpu_budget were taken beside ten or more
       other simulations.
     - Measured on an otherwise idle machine.
     - Section 5: the clean-clone CI of d397eee, alone on the machine,
       took 94.8 core-minutes, the sine bench 32.4 minutes of them. The
       CI of a clone of 93dd054, made by hand and run as CI runs it
       alone on another machine, took 187.9 and 64.6, so ci_cpu_budget
       is on the pending list again.
   * - V10
     - high
     - Slow transistors at 1.32 V: the integrators railed in reset, and
       dc_error reached 1.042 %.
     - Reset gates across the integrating capacitors (design note 2.17).
     - Row dc_error_slow_1v32: 0.521 % in the clean-clone CI of 5d247d5.
