.. ----------------------------------------------------------------------
.. design_notes.rst     Design failures and their fixes
.. ----------------------------------------------------------------------

Design notes
============

Each note records a failure met while the modulator was designed: what
failed, the cause and the fix. Figures name the run that gave them.

1 Loop
------

1.1 DC gain of the loop below one
   The behavioural loop (``tests/test_loop.py``) returned a mean level of
   0.739 LSB for a half-scale input of 0.750 LSB. The resonator feeds
   g x2 back into INT1, and x2 sits near (1 + k0) v, so the signal
   transfer at DC is k1 / (k1 + g (1 + k0)) = 0.987. This is a gain error
   of 0.33 % of full scale at half scale, inside the 1 % DC row, and the
   test now expects it.

2 Blocks
--------

2.1 OTA loop gain read at the resonator notch
   The first ``ota1`` and ``ota2`` runs at ss_m20C_1v08 and ss_85C_1v08
   reported a unity-gain frequency near 1.6 MHz. The benches close the
   resonator, so the loop gain has a notch near the NTF zeros, and at the
   ss corners it dips below unity there. The phase-margin code took the
   first fall through unity. It now takes the last one and reads the phase
   as a lag of 0 to 360 degrees, and ``tests/test_measure.py`` holds a
   notched loop gain.

2.2 OTA output common mode, gain and CMFB margin
   The first OTA1 cut sat 60 mV low in output common mode, because its
   fixed load and its tail were mirrored at unequal drain voltages. A
   replica of half the first stage now biases the fixed load. The DC gain
   was 43 dB. A small cross-coupled PMOS pair on the first stage and a
   longer second-stage device raised it to 56 dB. The tail fell into triode
   at ss_m20C_1v08 and got its own bias density. The CMFB margin was 46
   degrees with long CMFB-controlled loads, which went back to 0.25 um.

2.3 OTA bandwidth on the real bias
   With the constant-gm bias in place of a fixed 20 uA, the current at
   ss_m20C_1v08 is 57 % of typical and OTA2 reached only 268 MHz in
   its integrator. The Miller capacitors were trimmed to 0.28 pF (OTA1)
   and 0.29 pF (OTA2), which gives 473 MHz and 302 MHz there.

2.4 Matrix switches at the low supply
   Switches of minimum length at the taps had a resistance of 358 kohm a
   square at ss_m20C_1v08, because VTN plus VTP exceeds the supply. With
   L = 0.35 um the thresholds fall (NMOS 0.62 V to about 0.44 V) and the
   PMOS wells sit on TAP7, which gives tau 0.339 ns against 0.35 ns.

2.5 Comparator reference kickback
   The thresholds were pulled 30 to 40 % towards zero, because the
   reference pair draws channel charge from the high-impedance reference
   nodes. Dummy devices clocked in antiphase on REFP and REFN cancel it.

2.6 Decoder select registers merged
   Yosys merged the equal select registers of the three comparators. The
   first netlist mapped the flip-flops before synthesis to keep 27 of them
   (1012 transistors), which made the whole-modulator transient about three
   times slower. The registers are now shared, and the twelve selects that
   compensation never raises are tied low, which leaves 6 flip-flops and
   304 transistors. The function is unchanged at the ports. Note 3.7 later
   kept the DAC register apart from the selects (7 flip-flops, 346
   transistors).

2.7 Select drivers moved into the decoder
   The whole modulator had 738 transistors, against about 550 for the
   CPU time of the whole-modulator runs. Each of the 24 matrix cells had
   its own two-inverter select driver (96 transistors), and the decoder
   had 7 flip-flops (346 transistors). The cells now take SEL on their
   NMOS gates and SELB on their PMOS gates, and each of the four live
   lines and its complement leave the decoder through one sg13g2_buf_4,
   fed from the Q and QN of one flop. The flops and buffers are kit cells
   instantiated in the RTL, because Yosys maps a register onto Q alone.
   The line of code 0 is the complement of DAC0 and the line of code 3 is
   DAC2, so two flops for codes 1 and 2 join the three DAC flops. This
   puts one buffer input on DAC0 and on DAC2. DOUT1 is buffered from DAC1
   with the same cell, so all three DAC nets carry 2.42 um of gate,
   where the output encoder put 4.46 um on each; DOUT0 reads the flops'
   Q outputs. The decoder has 284 transistors, the matrix 96 and the
   modulator 580. A scratch deck of 64 cycles of the whole modulator at
   typ, built on the DC bench, took 131.0 s of analysis time against
   160.1 s before, both run side by side on this machine.

   Threshold settling (``signoff sim signoff/ctdsm.toml settle``) gave
   1.096, 1.841, 1.611 and 0.765 ns at typ, ss_m20C_1v08, ss_85C_1v08 and
   ff_m20C_1v32, against 1.124, 2.108, 1.888 and 0.734 ns before, and
   matrix_tau is unchanged (0.339 ns at ss_m20C_1v08). In a scratch copy
   of the settle bench at typ the three DAC bits rise 155.6 to 155.7 ps
   and fall 173.0 to 173.4 ps after CLKB rises, against 169.4 to 172.1 ps
   and 190.3 to 192.3 ps before.

   The offset bench drove each select through 1 kohm, which now sits on
   the switch gates. At typ without mismatch it gave 5.89, -2.86 and
   -12.49 mV, against 2.14, -1.63 and -5.98 mV before, and -0.38, -0.87
   and -1.76 mV with the gates on ideal sources, so the comparator
   kickback moves the gate nets. The bench now drives the selects as the
   decoder does, one sg13g2_buf_4 a line and its complement and one pair
   of tie cells, with the top level's 10 fF a select pin, and gives 2.31,
   -1.69 and -6.28 mV (``signoff sim signoff/ctdsm.toml offset --corner
   typ --samples 0``). The offset rows are sigmas over samples and do not
   see this shift.

2.8 OTA2 gain at the edge of its output swing
   The rows ota1_swing_gain and ota2_swing_gain held the least gain over
   0.3 V a side to 40 dB, below the 45 dB that the headroom budget sets,
   and now hold it to 45 dB. OTA2 gives 44.90 dB at ss_85C_1v08 (53.08 dB
   at typ), in the CI run of d8feed2, which is the first recorded attempt.
   The second attempt widened the second-stage PMOS M5 and M6 from 45 to
   54 um in a scratch copy and gave 44.54 dB there, so the loss is not in
   that device alone. The device that limits the gain at that corner has
   not been found yet, and the row stays on the pending list with its
   figure.

   The third attempt found the limit in the output PMOS M5. At
   ss_85C_1v08 with OUTP at 0.896 V its Vds less Vdsat is -64 mV and its
   gm/gds 3.4, while every other device keeps at least 68 mV. Widening M5
   alone fails, because the gate of M3X sits at X and tracks M5: its
   current falls from 4.9 to 1.8 uA, the cross-coupled boost shrinks, and
   the CMFB pushes more current through M3B, which raises the output
   common mode by 27 mV (M5 at 120 um gave 44.1 dB). M5 and M6 now go
   from 45 to 70 um with M3X and M4X from 0.62 to 0.77 um, and the fixed
   load M3A and M4A from 42 to 44.1 um, so that the CMFB share stays at
   half its tail current. ``signoff sim signoff/ctdsm.toml ota2 ota2_swing
   ota1 ota1_swing startup`` gave a least gain of 47.86 dB at ss_85C_1v08
   and 54.16, 54.71 and 58.01 dB at typ, ss_m20C_1v08 and ff_m20C_1v32,
   with OTA2 at 403, 296, 305 and 536 MHz and at least 71.4 deg of phase
   margin. The OTA2 supply current is unchanged (1.047 mA at typ).

2.9 OTA transfer folds beyond 0.4 V a side at ss_m20C_1v08
   At ss_m20C_1v08 the DC transfer of both OTAs reverses its slope
   beyond 0.39 V a side (OTA1) and 0.41 V (OTA2), where both output
   devices enter triode and the cross-coupled load over-cancels. This
   lies outside the 0.3 V working swing. The swing benches print the
   gain at 50 to 450 mV a side and the reach of the monotonic part
   (monotonic_mv), at which the loop model must clip. OTA2 keeps 34.3 dB
   at 0.45 V a side at ss_85C_1v08 (11.5 dB before the third attempt).

2.10 Comparator load on the OTA outputs
   The OTA benches held the comparators in reset, where the three inputs
   load each OTA2 output with 37 fF at typ, against 169 fF with CLK high.
   OTA2 gave 416.0 MHz and 79.9 deg in reset and 403.4 MHz and 75.1 deg in
   evaluation, so the benches now instantiate the quantizer at the
   selects of code 2 with CLK high. Nodesets for a decided latch had no
   effect, because the operating point needs gmin stepping, which drops
   them, and an operating point by transient took 12.6 minutes. The
   latches are left balanced, which puts both drains of every input pair
   within a few tens of mV of ground as after a decision, so each input
   carries its whole gate capacitance. The post step checks that state.

2.11 Supply coupling into the bias line
   The capacitor XCK from AVDD to VN coupled 0.20 of an AVDD disturbance
   into VN at 8 MHz and 0.40 at 80 MHz, and so into every tail and sink.
   Without it the ratio is 0.039 and 0.055, and the bias output moves by
   14 to 18 uA/V in place of 49 to 97 uA/V. A 0.5 pF capacitor from VN
   to AVSS brought the ratio only to 0.036, because VN already carries
   about 1 pF of gate, so none was added. The start-up branch alone now
   starts every case of the startup bench, within 0.066 us at every
   corner (ss_85C_1v08, case c, the worst).

2.12 DAC edges against the routed load
   The decoder flip-flop's QN edge reaches a given level later per fF of
   wire when it rises than when it falls, so the first DAC inverter,
   sized against the estimated 40 fF, cancelled the intersymbol
   interference at that load alone. The dac_edges bench drives both DACs
   and a select buffer from a real flip-flop behind the clock buffer, and
   sums the charge of a rising and a falling DAC1 unit edge into summing
   nodes held by 1.49 pF and 50 ohm to VCM. With the old DAC the sum
   moved by 1.65 fC between 20 and 80 fF of wire at typ and by 2.57 fC at
   ss_m20C_1v08, about 0.82 ps of skew a fF. At typ the rising and
   falling arrival times have equal slopes against the wire (2.48 and
   2.52 ps/fF) at 0.45 DVDD, so each bit now enters through a receiver
   inverter that trips there, and stage A takes out the remaining fixed
   skew of about 38 ps.

   The level of equal slopes moves over the corners (at 0.5 DVDD the
   rise-minus-fall slope is 1.58 ps/fF at ss_m20C_1v08, 0.48 at typ and
   -0.07 at ff_m20C_1v32), and the receiver threshold does not follow
   it. Three attempts on the row dac_edge_charge (0.33 fC, 10 ps of skew
   at 8.3 uA a side) were made with ``signoff sim signoff/ctdsm.toml
   dac_edges``. Attempt 1 (receiver N 1 um and P 0.55 um) gave at worst
   0.473 fC at ss_m20C_1v08 with 80 fF, attempt 2 (receiver N 2 um and
   P 1.1 um) 0.504 fC at ss_85C_1v08, and attempt 3 (every stage and the
   switches twice as wide) 0.478 fC at ss_85C_1v08 and 0.398 fC at
   ff_m20C_1v32. The spread between 20 and 80 fF is now 0.02 to 0.26 fC
   at every corner, against 0.94 to 2.57 fC before, so the edges hardly
   follow the routed load, but the fixed skew moves with process and
   temperature. The row stays on the pending list with 0.478 fC. A latch
   that re-clocks each bit was tried in a scratch deck at typ and
   dropped, because a write clock late enough for 80 fF moved the
   switches 250 to 320 ps later and an earlier one left 3.2 fC.

2.13 DAC switch wells on the logic supply
   The PMOS switch wells were on DVDD with their sources on VREFP.
   Through a DVDD ramp under live references, VREFP delivered up to
   6.9 mA and 11 mA flowed back into DVDD at ss_85C_1v08 (0.62 mA and
   0.84 mA at typ). A selector of two PMOS now holds the wells at the
   higher of VREFP and DVDD. The dac_static bench gives a peak VREFP
   current of 63 to 79 uA at every corner, which is the unit resistors
   with every switch on VREFP, and 0.9 to 1.6 uA back into DVDD (row
   dac_vrefp_supply_order).

2.14 DAC unit resistance against the input path
   With 8 um and 16 um switches the DAC1 unit with its switches stood
   0.08 % above three input resistors at typ, +0.58 % at ss_m20C_1v08
   and -0.11 % at ff_m20C_1v32, since the switch ran from 160 to 404 ohm.
   A shorter unit alone would have left +-0.34 %. The switches are now
   twice as wide (80 to 191 ohm) and the DAC1 units 230.5 um long, which
   leaves -0.19 to +0.15 % over the four corners (row dac_gain_match in
   the dac_static bench).

2.15 OTA1 gain and CMFB margin at 85 C and 1.08 V
   At the crossed corners of note 3.18 OTA1 kept a least swing gain of
   only 43.5 dB at ff_85C_1v08 and 44.0 dB at ss_bcs_85C_1v08, and a
   CMFB margin of 54.1 degrees at ss_bcs_85C_1v08. As in OTA2 (note 2.8)
   the output PMOS runs out of headroom at the top of the swing: at
   ff_85C_1v08 with OUTN near 0.88 V, M6 had a Vds less Vdsat of -62 mV
   and a gm/gds of 3.9. M5 and M6 went from 75 to 110 um and M3X and
   M4X from 0.95 to 1.2 um, which holds their gm (72.2 against 73.1 uS at
   typ) while X rises. M3A and M4A went from 64 to 65.6 um, so that M3B
   stays at half the CMFB tail (37.1 uA at typ). M6 then keeps -36 mV
   and a gm/gds of 5.5 there. The CMFB sense capacitors went from 100 to
   150 fF, because with 100 fF the margin stays at 53.8 degrees at
   ss_bcs_85C_1v08 even with the new devices.

   ``signoff sim`` of the ota1 and ota1_swing benches on c06427b gave
   the figures below at the four locked and the four crossed corners,
   every OTA1 row met. The OTA1 supply power is unchanged (1.946 mW at
   typ). This rebuilds the mend of note 3.19, whose netlists were lost,
   and reproduces its recorded figures.

   ================  ========  =======  ============  ==============
   Corner            UGB, MHz  PM, deg  CMFB PM, deg  Swing gain, dB
   ================  ========  =======  ============  ==============
   typ               649.3     74.6     68.0          56.5
   ss_m20C_1v08      464.7     76.9     69.9          58.6
   ss_85C_1v08       483.3     78.1     67.3          49.7
   ff_m20C_1v32      877.7     70.1     66.6          60.8
   ss_m20C_1v32      572.0     78.3     69.5          65.8
   ff_85C_1v08       732.1     71.6     66.5          47.0
   ss_bcs_85C_1v08   613.1     72.3     57.5          48.4
   ff_wcs_m20C_1v32  721.1     77.0     70.6          61.5
   ================  ========  =======  ============  ==============

2.16 Split-tail comparator in the modulator
   The released StrongARM comparator gave an offset sigma of 7.11 mV on
   comparator 3 (note 3.5), and the split-tail designs that met the row
   had been held back by stops of the modulator transient (note 3.19).
   Their netlists were lost, so the comparator was built again from the
   notes. Each pair sets one input against one reference on its own tail
   (INP against REFP, REFN against INN), both pairs drive the latch drains
   DL and DR, and a NOR SR latch behind one inverter a side holds OUT
   through the reset phase. ``signoff sim`` of the offset, settle, ota2
   and matrix benches judged each attempt.

   The first cut took 16u/0.6u pairs on 1u/0.5u tails (7ca1cde). Its
   offset sigmas were 2.28, 2.73 and 2.29 mV over 30 samples at typ, but
   threshold settling took 4.4 to 4.6 ns at the ss corners. After the
   decision the narrow tails took about 2 ns to pull the pairs' channels
   down, so the reference nodes still moved late in the evaluation, and
   the larger pairs loaded them more. In the OTA2 bench the drains of a
   balanced latch sat near 0.15 V at ff_m20C_1v32, which the bench reads
   as a comparator that does not evaluate.

   The released sizes (2bab6c4) are 10u/0.6u pairs on 3u/0.5u tails,
   2.5u/0.6u kickback dummies on REFP and REFN, a 10u/0.3u latch NMOS
   and a 4u/0.18u latch PMOS. The wider tails draw more kickback, which
   the dummies null. The 6u latch PMOS of the earlier attempts left the
   OTA2 bench unable to hold the latches balanced at ff_m20C_1v32.
   ``signoff sim`` on 2bab6c4 gave offset sigmas of 3.09, 3.74
   and 2.95 mV over 30 samples at typ, threshold settling of 1.35, 1.81,
   1.87 and 0.95 ns at typ, ss_m20C_1v08, ss_85C_1v08 and ff_m20C_1v32,
   matrix_tau at most 0.347 ns (ss_m20C_1v08) and OTA2 at least
   293.6 MHz with 70.1 degrees of phase margin. The comparator has 28
   transistors against 31 before. The dc deck at ss_m20C_1v08 with the
   50 ps cap ran through (0.651 % of full scale, 2.25 mW). The CI run
   gives the figures of record (README, section 2).

   The dummies cannot be left out here, as the lost fourth attempt had
   done. With the tails split, the reference device on the higher tail
   takes more channel charge than the other, and without dummies the
   thresholds were pulled about 11 % towards zero with 1u tails and about
   20 % with 4u tails. The matrix_tau row leaves room for no more than
   2.5u, and its margin is thin (0.347 against 0.35 ns) before the
   extracted wiring is added.

   The offset bench starts each step with CLK low, which leaves the split
   tails above their gates, a state that the comparator never reaches in
   operation. The sigmas are not moved by it, but the sample means are:
   without mismatch the bench gave 6.19, -2.63 and -11.45 mV at
   ss_m20C_1v08, against 2.15, -1.28 and -4.77 mV from a copy that starts
   with CLK high and runs one reset phase first, which agreed within
   0.12 mV with a reference of two whole cycles at 5 ps steps. The loop
   model will read the means, so the bench must change before then.

2.17 Integrators railed in reset
   With slow transistors and passives at 1.32 V the dc deck missed
   dc_error. ``signoff sim`` of the dc bench on the netlists of aefae3f
   at ss_m20C_1v08 and ss_85C_1v08, with AVDD and DVDD at 1.32 V, gave
   1.042 % of full scale at both, against 1 %. No locked corner has slow
   transistors at 1.32 V, so CI had not run the case; the project row
   dc_error_slow_1v32 runs it now.

   The decoder holds code 3 in reset, so both DACs fed their full
   positive level against the half-scale input and both integrators ran
   into the rails: at the release INT1 stood at -1.11 to -1.17 V and INT2
   at -1.29 to -1.30 V differential. After the release the loop gave code
   0 for 11 cycles and code 3 for 19 while the integrators came back, then
   five codes of 1 from cycle 31, inside the window of 256 codes that
   opens at cycle 32. From cycle 40 on the mean was within 0.52 %. The
   recovery grows with the railed swing, so with the supply.

   The fix, the first attempt, is a transmission gate across each of the
   four integrating capacitors (NMOS 8 um and PMOS 16 um at 0.13 um),
   closed while RST_N is low through a receiver of two inverters. In
   reset each OTA rests in unity feedback at VCM and carries the input and
   DAC current through its gate, so the state at the release is set by
   the gate's resistance, not by the length of the reset. At
   ss_m20C_1v08 (1.08 V), where both devices of a gate are weakest, one
   gate alone at its DC operating point is 7.3 kohm small-signal, and
   INT1 stood at 76 mV differential at the release; at every other
   crossing below, within 31 mV. The gates load each summing node. By
   ``signoff sim`` of the ota1, ota2 and dac_static benches on the
   netlists of 5d247d5 at the four locked corners, against the
   clean-clone run of beb3829, OTA1's UGB fell from 649.3 to 640.3 MHz at
   typ and its phase margin from 74.6 to 73.8 degrees, OTA2's UGB from
   399.0 to 389.6 MHz, every row met, and dac_static did not move. The same benches at the four
   crossed corners of note 3.18 met every row, the least CMFB margin
   57.7 degrees for OTA1 at ss_bcs_85C_1v08. The sine deck at typ,
   which starts from its operating point with RST_N low and so now near
   rest, gave 68.4 dB (71.9 dB from the behavioural loop on the same
   record), INT1 186.1 mV and INT2 257.4 mV a side.

   ``signoff sim`` of the dc bench on the netlists of 5d247d5, at each
   crossing of process, supply and temperature, gave the figures below
   (schematic, estimated wire loads; INT1 read from the deck's dc.dat
   where RST_N crosses half of DVDD). At every crossing the codes after
   the release read 3, 0, 1 and then the settled pattern of codes 2 and 3, so the
   loop leaves its reset state by the fourth code. The last two rows hold
   RST_N low for 401.25 ns in place of 201.25 ns, in a copy of the deck
   run to 1.86 us.

   =========  =======  ======  ===================  =================
   Process    Supply   Temp    dc_error, % FS       INT1 at release
   =========  =======  ======  ===================  =================
   tt         1.20 V   27 C    0.651                -15 mV
   tt         1.08 V   -20 C   0.651                -31 mV
   tt         1.08 V   85 C    0.651                -17 mV
   tt         1.32 V   -20 C   0.651                -9 mV
   tt         1.32 V   85 C    0.651                -7 mV
   ss, wcs    1.08 V   -20 C   0.521                -76 mV
   ss, wcs    1.08 V   85 C    0.521                -31 mV
   ss, wcs    1.32 V   -20 C   0.521                -14 mV
   ss, wcs    1.32 V   85 C    0.521                -10 mV
   ff, bcs    1.08 V   -20 C   0.521                -16 mV
   ff, bcs    1.08 V   85 C    0.651                -11 mV
   ff, bcs    1.32 V   -20 C   0.521                -6 mV
   ff, bcs    1.32 V   85 C    0.651                -5 mV
   ss, wcs    1.32 V   -20 C   0.521 (long reset)   -14 mV
   ss, wcs    1.32 V   85 C    0.521 (long reset)   -10 mV
   =========  =======  ======  ===================  =================

   ``make perturbed`` on the netlists of 5d247d5 (note 3.20 gives the
   copies and the same table on the netlists of 4590b19, before the
   gates) gave the figures below for the 512-code sine copies, eight at
   a time on the eight cores. The netlists of 4590b19 and aefae3f are the
   same, so the gates, and the start near rest that they give the sine
   deck, are the only change. The copy phase60 at ff_m20C_1v32 and the six
   dc copies had not finished when this note was written, and are not
   recorded here.

   ============  ============  ========  =========  ========  =========  =======
   Copy          Corner        SNDR, dB  Loop, dB   INT2, mV  Diff, mV   CM, mV
   ============  ============  ========  =========  ========  =========  =======
   as committed  typ           71.7      75.5       253       163        94
   as committed  ss_m20C_1v08  73.7      75.5       209       150        67
   as committed  ss_85C_1v08   71.4      75.5       197       144        63
   as committed  ff_m20C_1v32  75.4      75.5       315       209        111
   duty45        typ           70.5      75.5       258       163        98
   duty45        ss_m20C_1v08  67.1      75.5       208       147        68
   duty45        ss_85C_1v08   64.1      75.5       200       144        65
   duty45        ff_m20C_1v32  81.5      75.5       308       188        120
   late_clock    typ           71.2      79.6       263       173        94
   late_clock    ss_m20C_1v08  64.0      79.6       204       147        67
   late_clock    ss_85C_1v08   69.5      79.6       195       142        63
   late_clock    ff_m20C_1v32  75.3      79.6       315       205        111
   phase60       typ           70.8      72.2       260       170        94
   phase60       ss_m20C_1v08  64.3      72.2       210       152        67
   phase60       ss_85C_1v08   59.4      72.2       200       148        63
   ============  ============  ========  =========  ========  =========  =======

   All 15 ran through. The copy phase60 at ss_85C_1v08 gave 59.4 dB on
   transistors against 62 dB, 12.8 dB under the loop's figure for the
   same record, where the same copy gave 70.1 dB before the gates. At the
   ss corners three more copies fell 10.1 to 15.6 dB under the loop (64.0
   to 69.5 dB), against at most 9.4 dB before the gates; at typ and
   ff_m20C_1v32 the transistor figures, 70.5 to 81.5 dB, stay within
   8.4 dB of the loop's. The cause
   is not isolated. A suspect is the gates' overlap capacitance, which
   ties each summing node and OTA output to RST and RSTB, held by
   inverters on DVSS and DVDD, so the logic supply's bounce reaches the
   integrators; receivers on AVDD and AVSS would remove that path. The
   miss is listed in signoff/pending as perturbed_sndr_ss.

3 Benches
---------

3.1 Maximum time step of the modulator transient
   The first DC run had not passed 300 ns after ten minutes. The deck gave
   ``.tran 10p``, and ngspice limits its largest step to the print step,
   so every 5 ns period took at least 500 steps. The print step is now
   0.5 ns and the step follows the truncation error.

3.2 Time step too small on VREFP
   The first sine run stopped at 503 ns with a time step of 6e-22 s on
   VREFP, where the reference reached the DAC switches through the 1 ohm
   bench source alone. Each DAC now has 2 pF of cmim on VREFP and VREFN,
   the on-chip decoupling the references need anyway. The DC run at
   ff_m20C_1v32 still stopped the same way at 1.383 us. Three reruns of that
   deck were made: with itl4=100 alone it stopped at the same instant, with
   the trapezoidal method it finished, and with gear, itl4=100, rshunt=1e12
   and abstol=1e-10 it finished too (code mean error 0.65 %). The modulator
   decks use the last set, so that gear keeps damping the switching edges.

3.3 Threshold settling read at the comparator edge
   The first settle post took the settled value just before the next
   register edge, while the comparators were still recovering from their
   own kickback, and reported 4.9 ns at typical. The value is now read late
   in the evaluation phase, after the kickback, and the threshold is judged
   just before the comparator clock rises. The same run then gives 1.23 ns.

3.4 Length of the whole-modulator transient
   The modulator has about 700 PSP transistors. Each 5 ns period takes
   about 75 time steps, most of them at the two clock edges, and each step
   about four Newton iterations of 10 ms. The sine bench therefore needs
   about an hour of one core, against the plan's 20 minutes, and the DC
   bench about 21 minutes for 1.86 us. Sharing the decoder registers cut
   the device count by 700, the 0.5 ns print step removed the 10 ps step
   limit, and reltol 1e-3 in place of 1e-4 cut the steps by 2.5 times. The
   budget is still missed. The record is already at its least (32 codes
   after release, 1088 in the spectrum).

3.5 Comparator offset of the outer comparators
   Eight mismatch samples of the schematic quantizer gave an offset sigma
   of 5.2 mV for comparator 1 but 9.3 mV and 9.5 mV for comparators 0 and
   2. The 30 samples of the CI run gave 6.29, 6.85 and 8.96 mV. The outer thresholds need up to 0.22 V of differential voltage on
   each input pair of the StrongARM, so each pair runs far from balance,
   loses gain there, and the latch mismatch is referred to the input
   through less gain. Earlier changes to the comparator (kickback dummies
   on the reference pair, a stronger latch, inverters ahead of the SR
   latch) fixed threshold errors of 10 to 40 mV but did not address the
   mismatch. This was the first recorded attempt on the offset rows.

   The second attempt split the tail: one pair sets INP against REFP and
   the other REFN against INN, each on its own narrow tail, so both pairs
   sit near balance at every threshold. The latch NMOS went to 8u/0.25u
   and the latch PMOS to 6u/0.18u, because the kit's fixed spread of L
   dominated at 0.13u, and a NOR SR latch behind one inverter a side
   replaced the NAND latch. Its offset bench starts each step with CLK
   high and runs a reset phase before the evaluation, because a start with
   CLK low left the tail node above its gates and moved the thresholds by
   up to 7 mV. That bench agreed within 0.14 mV with a slower reference of
   two full cycles at 5 ps steps on two samples. Thirty samples at typ gave
   4.82, 3.49 and 4.08 mV (comparators 1, 0, 2). The third attempt took
   12u/0.6u pairs, 2u tails, a 10u/0.3u latch NMOS and 2.9u kickback
   dummies, and gave 3.99, 2.96 and 3.62 mV, with the decision at 1 mV in
   0.85 ns at ss_85C_1v08 and threshold settling within 2.32 ns at every
   corner. It is not yet the project's comparator: in the whole modulator
   the DC bench with it stopped at ss_m20C_1v08 with a time step too small
   on CLK at 1.604 us, under the trapezoidal rule. The committed comparator
   and its figures above stand, and the three offset rows stay on the
   pending list until the third attempt runs through every corner.

   With the select drivers in the decoder (note 2.7) and the offset bench
   driving the selects through kit buffers, the 30 samples of the CI run
   of d8feed2 gave 5.17, 5.83 and 7.11 mV (comparators 1, 2 and 3 by
   rising threshold), so offset_sigma_1 and offset_sigma_2 are met on the
   schematic and offset_sigma_3 is not. The comparator itself did not
   change. The fixed seeds now fall on another list of devices, so these
   are other draws, and a sigma from 30 samples is itself uncertain by
   about 13 %. The stop of the split-tail comparator may have had the
   cause of note 3.11, so that attempt is worth repeating with the step
   cap. Note 2.16 replaces this comparator with a split-tail design.

3.6 Sine bench: no transistor SNDR yet
   First recorded attempt on sndr_transistor. The sine run with gear,
   reltol 1e-3 and itl4=100 stopped at 3.83 us with a time step too small
   on VREFP, and the run of the CI sign-off, with rshunt=1e12 and
   abstol=1e-10 added, stopped the same way at 4.87 us. No figure was
   printed. The 640 codes that the first of these wrote before it stopped
   were fitted with a sine at the input frequency. The residual gives an
   SNDR of about 49 dB, with a flat in-band floor near -57 dB a bin, where
   the behavioural loop gives 68 dB and a shaped floor with the same
   estimate. A flat floor is error that the loop does not shape, which
   enters at the summing node of INT1. The simulator tolerance was the
   first suspect (reltol 1e-3 is 0.6 mV on a 0.6 V summing node), so the
   same deck was run to 1.75 us at reltol 1e-4 (52 minutes of one core).
   Its 238 codes give about 47 dB with the same floor, against 49 dB from
   the same number of codes at reltol 1e-3, so the tolerance is not the
   cause. The error is in the circuit, and the DAC1 units (inter-symbol
   interference of their switched edges, and charge injected into the
   summing node) are the next suspects. The row stays on the pending
   list.

3.7 Intersymbol interference from the decoder's register outputs
   Second recorded attempt on sndr_transistor. The CI run of 578f24d gave
   49.5 dB. A scratch copy of the sine deck (not kept in the project)
   with the quantizer, clock buffer and decoder replaced by an ideal
   sampler and registers gave 69.2 dB, so the
   transistor OTAs, loop filter and DACs were not the cause. A regression
   of the INT1 step in each period on the input and the DAC levels of the
   old partial record left 2.0 mV rms (0.12 mV with the ideal quantizer),
   and the residue followed each DAC bit's transitions: HD2 stood at
   -47 dBc. Synthesis had merged DAC2 with three select registers, so one
   dfrbp_1 drove about 150 fF, and its output rose about 100 ps slower
   than it fell (a bench of the flip-flop alone: 591 ps against 493 ps at
   150 fF, 343 ps against 295 ps at 60 fF). A rising and a falling bit
   then deliver different charge, an error the loop does not shape. The
   DAC and the one-hot level now sit in separate kept registers, the reset
   code is 3 so that every DAC bit comes from the same QN output, and the
   first inverter of each DAC unit has a 1.65 um PMOS. In a scratch bench
   of one dfrbp_1 driving both DACs through its QN output, the charges of
   a rising and a falling bit then differ by 0.011, -0.051, -0.067 and
   0.014 fC at typ, ff_m20C_1v32, ss_85C_1v08 and ss_m20C_1v08 (the 2 um
   PMOS left 0.9 to 1.3 fC). The scratch copy of the sine deck with these
   changes gave 69.1 dB, with all three DAC bits switching 447 to 454 ps
   after the falling clock edge. The sine bench gave 68.6 dB at typ, both
   from ``signoff sim signoff/ctdsm.toml sine --corner typ`` and in the CI
   run of d4de38f. Note 2.12 later replaced the 1.65 um inverter by a
   receiver whose edges hardly follow the routed load.

3.8 Time step too small in the DC bench at ss_85C_1v08
   With the new decoder the DC bench stopped at 814.003 ns at
   ss_85C_1v08 with a time step of 6e-22 s on CLK, under gear, itl4=100,
   rshunt=1e12 and abstol=1e-10. The same deck stopped at the same instant
   with itl4=500 and gmin=1e-11, so more iterations do not help. The deck
   that signoff wrote, run by ngspice with only the method changed to the
   trapezoidal rule, ran through. In the CI run of d4de38f the DC bench
   with trap gave a code mean of 2.2344 at all four corners (0.52 % of
   full scale), against 0.26 % and 0.65 % from gear at ss_m20C_1v08 and
   ff_m20C_1v32 with the same circuit, one code in 256 apart. The DC bench
   now uses trap. The sine bench kept gear, with which it ran through at
   typ here, until note 3.9.

3.9 Time step too small in the sine bench on another machine
   The CI run of 258a581 ended SIGNOFF FAIL after 3406 s. Its netlists
   differ from those of d4de38f, whose CI run was SIGNOFF OPEN, only in
   comments and in the order in which Yosys writes the decoder's
   zero-volt sources. The part of its log that was seen does not name the
   failed row. Here, ``signoff sim signoff/ctdsm.toml sine --corner typ``
   on 258a581 ran through with gear in 78 minutes and gave 68.63 dB, the
   figure of the CI run of d4de38f, and in an earlier .ci/run of 258a581
   here, stopped before its sine bench ended, the DC, settle and other
   benches gave the figures of that run too. A sine run takes
   longer than 3406 s here, so the sine bench most likely stopped early
   on the CI machine, where the last bits of the arithmetic can differ.

   The DC deck that stops at 814.003 ns at ss_85C_1v08 under gear (note
   3.8), written by ``signoff sim`` for d4de38f, was run again by ngspice
   alone. It stops at the same instant
   with KLU in place of Sparse (trouble node VREFP in place of CLK) and
   with device bypass off. Run under gdb with invalid floating-point
   operations trapped from the start of the transient, it raised none
   before the stop, so no model returned a NaN. At that instant the master
   latches of three decoder flip-flops are switching. Any small change of
   the run moves or removes the stop: with gear, a largest step of 0.25 ns
   or the default abstol without rshunt (ngspice on that deck), and 50 fF
   on the clock pin or the clock source straight on the pin (``signoff
   sim`` on scratch copies of d4de38f, not kept) each ran through that
   corner, while trap with 50 fF on the clock pin stopped at typ (938 ns)
   and at ss_m20C_1v08 (603 ns). On the schematic at typ, the sine bench
   gave 68.63 dB with gear (``signoff sim`` on 258a581), 70.28 dB with
   gear and 50 fF on the clock pin (a scratch copy of 258a581) and
   71.45 dB with trap (a scratch copy, then the CI run of 9adf044), so the
   SNDR figure moves by about 3 dB with the path of the simulation.

   The cause is not found. The sine bench now uses the trapezoidal rule,
   as the DC bench does: on this machine, with the netlists of 258a581,
   trap ran the sine bench through at typ (71.45 dB, 64 minutes) and the
   DC bench at all four corners. To stand in for another machine's
   arithmetic, a copy of the DC bench with the input moved by 0.1 uV, which
   sends the simulation down another path, also ran through under trap at
   all four corners (code mean 2.2344). The CI run of 9adf044 then gave
   SIGNOFF OPEN with 71.45 dB. A copy of the sine bench with the tone's
   amplitude moved by 0.1 uV, run beside it, stopped under trap at
   5.778 us at typ with a time step too small. The trapezoidal rule does
   not remove the stop, and a stop of this kind can still end a
   whole-modulator run on another machine. The cause stays open for the
   corner work, where the whole modulator runs at every corner.

3.10 Decoder netlist order follows the clone's path
   The landing CI run of 7440c8c ended SIGNOFF FAIL on a row that the
   clean-clone run of 9adf044, with the same simulated lines, had met.
   Yosys's write_spice lists the zero-volt sources that alias the
   decoder's output ports in an order, and numbers the unused kept wires,
   after the path of the clone: two clones in different folders gave two
   orders of the same circuit. Another order of the sources is another
   pivot sequence in ngspice, so each CI clone ran the whole modulator
   down its own numerical path, and a run that stops with a time step too
   small (notes 3.8 and 3.9) can stop in one clone and not in another.
   ``rtl/synth.tcl`` now sorts the aliases, renumbers them and drops those
   to wires that no cell uses. Three clones in three folders then gave
   the same netlist to the byte, so a clean-clone run here reproduces the
   landing run.

3.11 Time step too small: a Newton iteration runs into NaN
   The DC bench stopped with a time step too small at ss_m20C_1v08
   (894 ns, with KLU) and, with the select drivers of note 2.7, at
   ss_85C_1v08 (449 ns, Sparse). A copy of the sine deck with a 200 MHz
   sine in place of the pulse clock stops within 60 ns, which made the
   stop quick to study. After the stop every MOS instance reports NaN,
   and the last accepted state is sound: a breakpoint placed exactly at
   that instant, from which ngspice takes a fresh small step, runs past
   the old stop. The kit's PSP103 has no limiting of its Newton steps and
   returns NaN at an extreme bias, and a retry of a rejected step starts
   from the last iterate, not from the last accepted solution, so once an
   iterate is NaN every smaller step fails as well, down to 6e-22 s. The
   trouble node that ngspice names (VREFP, VREFN, CLK) is only the first
   node it tested. Fifteen of seventeen stops of the sine-clock copy fell
   within 0.25 ns of the rising CLK crossing, and a smooth stand-in for
   the comparator core, used for this diagnosis alone, removed the stop
   in five perturbed copies. Gear, xmu 0.49, vntol and chgtol each ran one
   copy through and stopped another.

   The modulator decks now cap the step at 100 ps (fourth argument of
   ``.tran``), a fiftieth of the clock period, which keeps each Newton
   step across a comparator decision small. The sine-clock copy then ran
   through 100 ns in five of five perturbed copies (input amplitude
   +-0.1 uV, clock +-1 ps), and with 50 ps in six of six. On a 212 ns
   copy with the pulse clock the cap cost 26 % more CPU time and left
   every output bit unchanged. With the cap, the DC bench ran through at
   all four corners in the CI run of d8feed2, and so did eight perturbed
   copies of its decks (input moved by 0.1 uV, clock 1 ps later, at each
   corner), each with the same power to 0.1 uW.

3.12 Sine bench after the select drivers moved
   The sine bench now starts from the operating point at full supply
   with the decoder in reset and releases RST_N at 21.25 ns, in the middle
   of a CLK low phase. The DC bench had released it at 400 ns, which is a
   falling CLK edge and so the decoder's own register edge, and now
   releases it at 201.25 ns. The record is 32 plus 1088 codes, 5.625 us.
   The CI run of d8feed2 gave 66.77 dB, against 71.45 dB in the CI run of
   9adf044, and a copy of its deck with the tone moved by 0.1 uV gave the
   same 66.77 dB. The circuit (note 2.7), the start of the bench and the
   step cap (note 3.11) changed together, and their shares of the 4.7 dB
   have not been separated. In the spectrum of that copy the largest
   in-band bins are 2 and 3 (-72.5 dBc each) and 15 to 16 (-77 and
   -73 dBc), and a fitted sine gives the same amplitude from code 32,
   64 or 128 on (0.692 of full scale), so the record does not start
   inside the recovery from reset. The row is met with 4.8 dB to spare.

   Scratch copies of the same deck, run after that CI run, gave 71.05 dB
   without the step cap (that path ran through) and 69.50 dB with a 50 ps
   cap. The figure is therefore not converged in the time step: at reltol
   1e-3 under the trapezoidal rule it moves by about 4 dB with the step
   control, mostly in bins 2 and 3 and at the band edge, so the
   simulation's own error floor lies near -70 dBc. A tighter reltol on
   the sine bench must settle this before a design change is judged on
   this row.

3.13 DAC edge bench numerics
   The first scratch deck of the dac_edges bench, at reltol 1e-5 and
   abstol 1e-13, stopped at the first register edge with a time step too
   small on the DVSS source. reltol 1e-4 with the default abstol runs
   through, and a 5 ps print step takes a fifth of the time of 1 ps. The
   first charge code cut the periods at the rising CLK edge, so each DAC
   edge fell inside a period and 54 fC was read for a 0.7 fC error.
   Periods now run between register edges. The first mismatch run failed
   because a control vector read with ``$&`` is gone once the next ``op``
   opens a new plot, so the DVDD level is kept in a shell variable.

3.14 Input range at the band edge
   A -1 dBFS tone at 2.76 MHz had taken INT2 to 432 mV and INT1 to
   295 mV a side at typ, past the 0.3 V over which the OTAs hold 45 dB.
   ``make range`` runs shortened copies of the sine deck (32 plus 768
   codes) at ss_85C_1v08, where the OTA gain at the edge of the swing is
   least. The table gives the peaks per side from VCM.

   ========================  =========  =========  ==========  ===========
   Tone                      INT1, mV   INT2, mV   SNDR, dB    Netlists
   ========================  =========  =========  ==========  ===========
   -1 dBFS, 0.78 MHz         208.8      245.4      59.9        8c83031
   -1 dBFS, 2.60 MHz         290.7      427.6      75.2        43b8331
   -2 dBFS, 2.60 MHz         208.5      231.8      77.6        8c83031
   -4 dBFS, 2.60 MHz         178.9      213.3      67.1        8c83031
   -6 dBFS, 2.60 MHz         152.2      208.4      65.4        8c83031
   ========================  =========  =========  ==========  ===========

   Between -2 and -1 dBFS at the band edge INT2 jumps from 232 to 428 mV,
   far faster than the 12 % step of the amplitude, which points to the
   onset of quantizer overload (the codes were not inspected for it).
   The input range is therefore stated as -2 dBFS (0.79 V peak-to-peak
   differential) across the 3 MHz band, and -1 dBFS up to 0.78 MHz. The
   loop is not scaled, because the -3 dBFS operating point of the
   specification keeps INT2 below 250 mV at that corner. The SNDR of
   59.9 dB at -1 dBFS and 0.78 MHz is the third harmonic of OTA2 at the
   edge of its swing with the netlists before note 2.8's third attempt.
   The SNDR figures of tones above 1 MHz leave their third harmonic out
   of band.

3.15 Perturbed modulator decks
   ``make perturbed`` runs copies of the dc and sine decks, each with
   one change: the clock high time 10 % shorter (duty45), both supplies
   40 mV lower or higher (supply_low, supply_high), the tone 60 degrees
   later (phase60), the step cap at 80 ps (step80), and the clock 1 ps
   later with the input 0.1 uV higher (late_clock). On the netlists of
   7d6c28d, with gear and the 100 ps cap, every dc copy ran through with
   no time step too small: duty45 at typ (0.39 % of full scale,
   3.70 mW), supply_high at ss_m20C_1v08 (0.65 %), step80 at ss_85C_1v08
   (0.78 %) and late_clock at ff_m20C_1v32 (0.52 %). Every sine copy at
   typ ran through as well, the case that had stopped under trap among
   them.

   ============  ========  =========  =========  ============
   Sine copy     SNDR, dB  INT1, mV   INT2, mV   CPU time, s
   ============  ========  =========  =========  ============
   duty45        69.02     192.1      255.8      3968
   supply_low    67.68     193.1      258.3      3933
   phase60       70.80     191.4      258.4      4000
   step80        70.46     185.8      254.5      4066
   ============  ========  =========  =========  ============

   The CPU times were taken with ten to eighteen simulations on the eight
   cores, which inflates them. The spread of
   3.1 dB over copies that differ by a few picoseconds or millivolts is
   the numerical spread of note 3.12, not a property of the circuit.

3.16 Package model and on-chip decoupling
   The dc and sine benches fed the modulator from ideal supplies, and
   the IP had no decoupling of its own. The fixture now puts 2 nH and
   0.15 ohm, one bond wire and its pad, in each of AVDD, AVSS, DVDD and
   DVSS, and the top level carries 20 pF of cmim from AVDD to AVSS and
   from DVDD to DVSS, each with a second 20 pF behind an 11 ohm rppd.
   Against the 4 nH loop of a supply and its ground, 40 pF resonates
   near 400 MHz, the second clock harmonic, with a characteristic
   impedance of 10 ohm, which the 11 ohm branch damps. Power is now
   taken at the bench sources. With gear and the package, the dc bench
   at typ (``signoff sim signoff/ctdsm.toml dc --corner typ`` on
   8c83031) gave the code mean of the ideal supplies, 0.39 % of full
   scale, and 3.69 mW.

   Gear with the 100 ps cap took 1.24 times the CPU time of trap on 100
   clock cycles of the dc deck with the package, and 1.13 times without
   it (scratch copies of that deck, run side by side), against the equal
   times measured on the decks of e096380. The decks use gear all the
   same, because it ran every perturbed copy of note 3.15.

   The damping resistors XRAV and XRDV were drawn 80 um wide and 1.2 um
   long, which the kit's rppd model gives as 4.8 ohm at typ, not 11 ohm,
   because the sheet resistance alone is 3.25 ohm a um of length at that
   width and the heads add 0.9 ohm. They are now 3.1 um long, 10.95 ohm.
   An .ac run of the package model and the decoupling at typ (a scratch
   deck with a unit current between AVDD and AVSS) put the peak of the
   supply impedance at 68.7 ohm near 399 MHz with the short resistors
   and at 39.2 ohm near 413 MHz with the new ones.

3.17 Sine figure against the step control
   The sine deck was run at reltol 1e-4 with a 50 ps cap on the netlists
   of e096380 through ``signoff sim``, which ended it at the bench's
   110-minute limit after 90 minutes of CPU time with no figure. A run of
   the present netlists at reltol 1e-4 was started with ngspice alone and
   stopped unfinished to free the machine. So no converged figure exists
   yet.

   The four perturbed sine copies of note 3.15, on the present netlists,
   put bins 2 and 3 at -77 to -90 dBc, no longer the largest in-band
   bins. In duty45 and supply_low bin 3 is the largest at -77 and
   -74 dBc, in phase60 and step80 bin 10 (-77 and -76 dBc). The phase60 copy shows a start-up transient in its first
   136 codes (a mean residual of 0.02 of full scale against 0.004 in the
   others), which the two DC bins that the SNDR code leaves out mostly
   hold. The cause of the earlier -73 dBc at bins 2 and 3 was therefore
   not isolated, and on these netlists it is not the limit.

3.18 Crossed corners
   ``make crossed`` runs each block's shortest bench at four corners
   outside the locked ones: ss_m20C_1v32 and ff_85C_1v08 cross supply
   and temperature against the MOS corner, and ss_bcs_85C_1v08 and
   ff_wcs_m20C_1v32 cross the passives against it (bcs resistors and
   capacitors with slow MOS at 1.08 V and 85 C, wcs with fast MOS at
   1.32 V and -20 C). The run of 7d6c28d's netlists gave the figures
   below, and every bench ran through.

   ======================  ============  ===========  ===============  ================
   Row                     ss_m20C_1v32  ff_85C_1v08  ss_bcs_85C_1v08  ff_wcs_m20C_1v32
   ======================  ============  ===========  ===============  ================
   ota1_ugb, MHz           580.4         749.4        624.4            734.8
   ota1_pm, deg            79.7          73.0         73.2             79.2
   ota1_cmfb_pm, deg       67.8          64.3         **54.1**         69.1
   ota2_ugb, MHz           352.8         458.2        392.7            424.5
   ota2_pm, deg            78.0          73.0         73.8             77.3
   ota2_cmfb_pm, deg       70.3          66.6         58.0             71.6
   ota1_swing_gain, dB     63.8          **43.5**     **44.0**         60.4
   ota2_swing_gain, dB     60.7          45.7         46.7             58.6
   bias_startup, us        0.040         0.057        0.071            0.036
   matrix_tau, ns          0.271         0.216        0.272            0.260
   threshold_settling, ns  1.023         1.102        1.617            0.817
   dac_edge_charge, fC     0.283         **1.120**    **0.599**        0.324
   dac_gain_match, %       -0.054        -0.063       0.180            -0.195
   ======================  ============  ===========  ===============  ================

   Four figures miss three rows, all at 85 C and 1.08 V. OTA1 loses gain at the edge of its swing at 85 C, as OTA2
   did before note 2.8, and its CMFB margin falls with the low-resistance
   passives. The DAC edge charge grows with the fast corner, as in
   note 2.12. None is mended yet, and each stands in the pending list.
   The whole modulator's sine deck at ss_bcs_85C_1v08, where the RC
   products are about 0.8 of typical and the loop delay is longest, was
   started and stopped unfinished to free the machine, so the INT2 peak
   at that crossing is not known.

   The OTA1 mend of note 2.15 holds every OTA1 row at these corners. With
   the comparator of note 2.16, the benches that the comparator loads ran
   again at the four crossed corners (``python3 -m ctdsm.studies crossed
   --only`` on 4590b19), and every row was met:

   ======================  ============  ===========  ===============  ================
   Row                     ss_m20C_1v32  ff_85C_1v08  ss_bcs_85C_1v08  ff_wcs_m20C_1v32
   ======================  ============  ===========  ===============  ================
   threshold_settling, ns  1.235         1.324        1.780            1.148
   matrix_tau, ns          0.276         0.220        0.279            0.264
   ota2_ugb, MHz           349.6         452.6        388.5            419.6
   ota2_pm, deg            76.8          71.8         72.6             76.0
   ota2_cmfb_pm, deg       70.1          66.4         58.0             71.3
   ======================  ============  ===========  ===============  ================

   ``make crossed`` on the netlists of 4590b19, those of the CI run of
   beb3829, ran every bench of the study again (37 runs, six at a time
   on the eight cores). The drawn quantizer's reference_settling bench
   on its extracted netlist is now part of the study
   (``signoff/studies/crossed_quantizer.toml``, the same four corners);
   its four runs were started apart with ``--only``. All 41 ran through:

   ============================  ================  ================  ================  ================
   Row                           ss_m20C_1v32      ff_85C_1v08       ss_bcs_85C_1v08   ff_wcs_m20C_1v32
   ============================  ================  ================  ================  ================
   ota1_ugb, MHz                 572.0             732.1             613.1             721.1
   ota1_pm, deg                  78.3              71.6              72.3              77.0
   ota1_cmfb_pm, deg             69.5              66.5              57.5              70.6
   ota2_ugb, MHz                 349.6             452.6             388.5             419.6
   ota2_pm, deg                  76.8              71.8              72.6              76.0
   ota2_cmfb_pm, deg             70.1              66.4              58.0              71.3
   ota1_swing_gain, dB           65.8              47.0              48.4              61.5
   ota2_swing_gain, dB           60.7              45.7              46.7              58.6
   bias_startup, us              0.040             0.057             0.071             0.036
   matrix_tau, ns                0.276             0.220             0.279             0.264
   threshold_settling, ns        1.235             1.324             1.780             1.148
   dac_edge_charge, fC           0.283             **1.120**         **0.599**         0.324
   dac_vrefp_supply_order, uA    64.0              78.3              76.7              65.3
   dac_gain_match, %             -0.054            -0.063            0.180             -0.195
   reference_settling, ns        0.900             1.020             1.555             0.700
   ============================  ================  ================  ================  ================

   Every row is met except dac_edge_charge, whose figures at ff_85C_1v08
   and ss_bcs_85C_1v08 are those of the first run, as the DAC and decoder
   netlists are the same. At ff_85C_1v08 the charge grows from 0.431 fC
   at 20 fF of DAC net wire to 1.120 fC at 80 fF, where the rising edge
   arrives 34 ps before the falling one (847.6 against 882.0 ps): the
   receiver threshold of note 2.12 is further from the level of equal
   slopes at fast MOS and 85 C than at any locked corner. The row has
   its three recorded attempts in note 2.12 and stays on the pending list
   until the whole specification is built, so no fourth was made here.

   The sine deck at ss_bcs_85C_1v08 ran to its end in 3051 s of CPU
   (32.4 minutes at typ in CI): sndr_db 69.4 dB against 71.9 dB from the
   behavioural loop on the same record, INT1 243.6 mV per side, and INT2
   **304.4 mV** per side against the 300 mV of int2_swing, which CI
   judges at typ alone. The INT2 half differential peak was 264.7 mV and
   the common-mode excursion 56.7 mV. Read from the deck's waveform at
   its 50 ps print step, the per-side peak is a spike on the common mode:
   about 0.5 ns after every rising clock edge of the record the common
   mode dips by 43.0 to 55.6 mV, and after every falling edge it rises by
   42.3 to 56.7 mV, and INT2 is above 300 mV a side for 0.006 % of the
   time (eight printed points). At the rising clock edges, where the
   comparators sample, the largest per-side value is 252.3 mV with the
   common mode between -10.0 and -4.7 mV. The timing points to the three
   comparators' input pairs, which form their channels from INP and INN
   when CLK rises and give the charge back in reset; this was read from
   the waveform and not isolated in a bench of its own. Note 3.20 gave
   the common-mode kick as the cause of the 324 to 350 mV of the 512-code
   copies at ff_m20C_1v32. It is not mended. The mend in view is on the
   comparator's input side, dummies that give back the input pairs'
   channel charge as XMKP and XMKN do for the reference pairs; it changes
   the OTA2 load, the drawn quantizer and every row that the comparator
   bears on. The case stands in the pending list as crossed_int2_swing.

3.19 Split-tail comparator and OTA1 mend held back, then rebuilt
   A fourth comparator attempt, the OTA1 mend for 85 C and 1.08 V, and
   the drawn quantizer were built on the revisions 5901801 and 09b0619,
   which are not the released netlists. On the schematic of 5901801 the
   comparator gave offset
   sigmas of 3.20, 3.04 and 3.85 mV over 30 samples at typ and threshold
   settling of 1.21 to 2.06 ns over the corners. OTA1 with wider output
   devices and 150 fF CMFB sense capacitors held every OTA row at the
   four locked and the four crossed corners, with a least swing gain of
   47.0 dB (ff_85C_1v08) and a CMFB margin of 57.5 degrees
   (ss_bcs_85C_1v08). The quantizer drawn from the kit's PCells passed
   DRC and LVS, and its planted fault of two crossed ladder taps was
   caught by LVS. The dc deck of 5901801 ran through at the four corners
   (0.52 to 0.65 % of full scale, 3.80 mW at typ).

   A clean-clone ``.ci/run`` of 09b0619 was GREEN in 5107 s, with
   sndr_transistor 68.92 dB, INT2 276 mV and INT1 193 mV a side at typ,
   dc_error 0.52 to 0.65 %, threshold_settling at most 2.06 ns and the
   drawn quantizer signed off (SIGNOFF PASS of signoff/quantizer.toml),
   for about 244 core-minutes of ngspice sampled from the process table.

   Those netlists were not released, because the sine deck stopped with
   a time step too small on three netlists in a row: at 3.56 us at typ
   with the new comparator alone, at 1.13 us at typ with the OTA1 mend
   as well, and, once each package pin had 0.5 pF ahead of its bond wire
   (which carried the second case through), at 1.26 us in the copy with
   a 45 % clock duty. The dc copy with the clock 1 ps late stopped at
   1.64 us at ff_m20C_1v32. Each stop names the bond wire node AVDDW,
   which is among the first nodes of the matrix, so the name marks the
   first node that failed its convergence test, not the cause. The
   released comparator and OTA1 stand until a deck setting runs through
   every perturbed copy with the new netlists. Copies with ngspice's
   SPARSE solver in place of KLU were started on 09b0619 to test the
   solver's fixed pivot order as the cause, because the extracted
   quantizer's operating point had failed under KLU and passed under
   SPARSE.

   The perturbed-run summary of ``make perturbed`` listed the late-clock
   stop as run through, because signoff prints such a stop on the line
   where the figures would be. The summary now fails any run whose
   figure line holds no figures or an ngspice message.

   The revisions 5901801 and 09b0619 were lost with the machine they
   stood on, because they were never on main. The OTA1 mend was rebuilt
   from these figures (note 2.15), the comparator at new sizes (note
   2.16) and the quantizer layout from its description, and the decks
   gained the settings of note 3.20.


3.20 Decks that run through: a 50 ps step cap and the pads' capacitance
   The sine deck cut to 500 codes stopped with a time step too small at
   ss_m20C_1v08 in six of six perturbed copies of the netlists of 89eb8e6
   under gear with the 100 ps cap, and in six of the seven stops the
   kit's rppd model warned of a Newton iterate beyond its vmax just before
   the stop (design review, finding V1). The dc and sine decks now cap the step at
   50 ps, and each pad of the package model carries 0.5 pF to the
   substrate. Without it the node between a bond wire and its pad had no
   capacitance, so its voltage followed every current step of the chip at
   once. The dampers of note 3.16 were sized for 11 ohm in the same
   change. Two 512-code copies at ss_m20C_1v08 with these settings on the
   netlists of 89eb8e6 (as committed, and with the clock 1 ps late and
   the tone 0.1 uV larger) ran through, 941 and 936 s of CPU each.

   ``make perturbed`` on the netlists of 4590b19, those of the CI run of
   f3cd056, runs 512-code copies of the sine deck (tone on bin 3, 32 plus
   512 codes) at the four locked corners as committed and with three
   changes each: the clock high time 10 % shorter (duty45), the clock
   1 ps later with the tone 0.1 uV larger (late_clock), and the tone
   60 degrees later (phase60). All 16 ran through, with no rppd vmax
   warning inside any transient. The table gives the SNDR on transistors
   and from the behavioural loop on the same record, the INT2 peak per
   side, half its differential peak and its largest common-mode
   excursion, and the CPU time of each run, taken with seven to fifteen
   simulations on the eight cores.

   ============  ============  ========  =========  ========  =========  =======  ======
   Copy          Corner        SNDR, dB  Loop, dB   INT2, mV  Diff, mV   CM, mV   CPU, s
   ============  ============  ========  =========  ========  =========  =======  ======
   as committed  typ           71.3      75.5       263       172        97       1221
   as committed  ss_m20C_1v08  70.2      75.5       213       154        69       1154
   as committed  ss_85C_1v08   70.3      75.5       214       161        65       1123
   as committed  ff_m20C_1v32  76.8      75.5       324       209        116      1330
   duty45        typ           74.8      75.5       267       170        102      1246
   duty45        ss_m20C_1v08  68.8      75.5       239       178        70       1162
   duty45        ss_85C_1v08   68.3      75.5       203       146        66       1113
   duty45        ff_m20C_1v32  75.1      75.5       328       203        128      1242
   late_clock    typ           72.7      79.6       265       174        97       1126
   late_clock    ss_m20C_1v08  70.2      79.6       214       155        69       1108
   late_clock    ss_85C_1v08   72.5      79.6       214       161        65       1048
   late_clock    ff_m20C_1v32  77.0      79.6       327       216        116      1227
   phase60       typ           70.1      72.2       259       168        97       1108
   phase60       ss_m20C_1v08  69.0      72.2       211       179        69       1071
   phase60       ss_85C_1v08   70.1      72.2       196       142        65       850
   phase60       ff_m20C_1v32  73.0      72.2       350       238        116      1027
   ============  ============  ========  =========  ========  =========  =======  ======

   Six copies of the dc deck ran through as well: the clock 1 ps late
   with the input 0.1 uV higher at the four corners (0.391, 0.521, 0.521
   and 0.651 % of full scale, 557, 520, 495 and 596 s of CPU), duty45 at
   typ (0.391 %, 535 s) and both supplies 40 mV higher at ss_m20C_1v08
   (0.781 %, 502 s).

   The loop's own figure moves from 72.2 to 79.6 dB between copies that
   differ by 1 ps of clock and 0.1 uV of tone, and the transistor figure
   from 68.3 to 77.0 dB, so most of the spread that notes 3.12, 3.15 and
   3.17 called numerical is the pattern noise of a second-order 2-bit
   loop at this oversampling ratio, which a 512- or 1088-code record does
   not average out. A change of a few dB in sndr_db is therefore not a
   change of the circuit unless sndr_loop_db stays where it was.

   The split-tail comparator kicks the OTA2 outputs harder in common mode
   than the released one did. At ff_m20C_1v32 the common-mode excursion
   reached 116 to 128 mV, so the per-side INT2 peak read 324 to 350 mV
   with half the differential peak at 203 to 238 mV. The int2_swing row
   is judged at typ alone (264.9 mV in the CI run of f3cd056), and these
   copies print it as missed at ff_m20C_1v32 only because the study runs
   the bench there. The OTA2 swing gain is characterised for differential
   swing, so the common-mode kick does not by itself cost loop gain, but
   it takes 0.1 V of the output range at that corner.

4 Decoder logic
---------------

4.1 Logic bench
   The testbench compares every output of the decoder with a reference
   model on each falling clock edge, half a period from the registers.
   The model takes the code as the count of comparators that are high and
   holds code 3 under reset. Its stimulus covers four edges in reset, the
   eight comparator patterns, 4000 random patterns from a fixed seed and
   a second reset asserted between clock edges. In ``signoff sim`` it gave
   4020 checks with no failure and no unknown output bit. The planted
   pointer fault, which moves the live selects of every comparator one
   line up, failed all 4020 checks in signoff's fault run.

4.2 Decoder through the OpenROAD flow
   Timing-driven global placement removed the nine hand-placed
   ``sg13g2_buf_4`` line drivers with a clean exit, as a run without the
   dont_touch hook showed. The hook now marks them before global
   placement, and the flow bench fails unless the routed netlist holds
   the flip-flop and line-driver counts of the project netlist. A die of
   100 x 100 um failed the power rings (PDN-0351), and the die is now
   120 x 120 um. In ``signoff sim`` on 73454b6 the worst setup slack was
   3.011 ns (slow library) and the worst hold slack 1.010 ns (fast
   library), with a 5 % derate and no routing violation, in 99 s of wall
   time and about 123 s of CPU time. The flow still synthesises the
   decoder itself. Its netlist holds 40 ``sg13g2_buf_1`` port buffers and
   mux2, xor2 and and2 cells that ``rtl/synth.tcl`` does not use, so the
   routed circuit is not yet the gate netlist of the transistor benches.
   This stands in ``signoff/pending``.

4.3 Decoder timing against the chip's budget
   The SDC gave every port 1 ns, and the flow synthesised the RTL itself,
   so it routed 40 port buffers and other cells than the transistor
   benches simulate. Re-timed with the chip's budget, the routed database
   gave -0.276 ns on selb[23] and -0.110 ns on dac[1] at the slow library
   against the +3.011 ns that the flow bench had printed.

   ``rtl/synth.tcl`` now also writes ``build/decoder/decoder.v`` from the
   mapped design, and the flow places it through SYNTH_NETLIST_FILES. Port
   buffering, tie-fanout repair, timing-driven placement and the repairs
   after the clock tree and after global routing are off, every cell and
   net is dont_touch from global placement on, and the floorplan's setup
   repair, which has no switch, is held off by a setup margin of -5 ns.
   Clock tree synthesis skips the clock net, which would otherwise carry
   three sg13g2_buf_4 and a dummy load for five flops. The flow bench
   compares every routed cell type with ``decoder.spice``, leaving out
   fill, decap, tap and antenna cells, and fails on any difference. With
   the port buffers allowed back in it failed on 33 sg13g2_buf_1, and
   with the floorplan repair left on it failed on resized flops and
   drivers.

   The SDC holds the budget on CLKB. The comparator outputs arrive
   1.5 ns before the register edge (input delay 3.5 ns), the reset is
   released 1.25 ns after one, the matrix needs the selects within
   0.7 ns and the DACs their bits within 0.6 ns (output delays 4.3 and
   4.4 ns), and DOUT has 1 ns. Each port carries the top-level wire
   estimate and the gates behind it, from an .ac run at typ: 36 fF on a
   select, 55 fF on its complement, 57 fF on a DAC bit and 30 fF on DOUT.
   Without the port loads the routed netlist met the budget (setup
   +0.218 ns, hold +1.143 ns). With them ``python3 -m ctdsm.flow`` on
   01c32fd gives a setup slack of -0.364 ns at the slow library, a hold
   slack of +1.209 ns at the fast library and no routing violation. The
   worst path starts at the flip-flop behind DAC0, whose QN drives the
   DAC0 net and the buffer of the code 0 complement select, three matrix
   cells of 55 fF each, and reaches selb[0] 1.06 ns after the edge. The
   row decoder_setup_slack stays on the pending list. The fix is a
   netlist change that takes the code 0 and 3 selects off the DAC nets
   with flip-flops of their own and drives the complements harder, and
   it comes with the settle bench under the chip's loads.

5 Layout
--------

5.1 Quantizer drawn from the kit's PCells
   ``layout/quantizer.py`` draws the quantizer in 131.3 x 79.0 um. The
   three comparators stand side by side in one orientation, each in three
   rows: the two input pairs interdigitated ABBA with a dummy at each
   end, then the latch NMOS, tails, kickback devices and logic, then every
   PMOS. The 34 ladder units stand upright in one string with the end
   dummies shorted, and the 24 matrix cells form a regular array between
   ladder and comparators, their PMOS in one well tied to TAP7 through its
   own ntap row, apart from the AVDD wells. Each row has a tap at both
   ends, and substrate tap rows run under the ladder and the matrix.
   Nets run on Metal2 tracks in the channel below each row and on Metal3
   columns across channels. ``signoff run signoff/quantizer.toml`` in the
   clean-clone CI run of f3cd056 gave no DRC error, an LVS match of 214
   devices and 58 ports, 1139 fF of extracted wiring, and the planted
   fault of two crossed ladder taps caught by LVS. Its row judges comparator 0's threshold on the
   extracted quantizer after the select step between codes 0 and 3, with
   the comparators in reset, and gave at most 1.83 ns (ss_m20C_1v08)
   against 2.5 ns.

   The first passes failed DRC in these places, each mended in the
   script: the ladder's pSD and EXTBlock 0.18 um apart at a 3.4 um pitch
   (now 3.6 um), pSD between neighbouring matrix cells (one box now covers
   the PMOS row), gate contacts outside the poly of 0.13 um fingers (the
   strap now reaches 0.15 um past the outer contact), Metal2 track ends
   short of the tap vias, short single-pin tracks, Via2 without Metal3
   over it on pins, and wells of neighbouring comparators too close once
   a comparator grew wider than a matrix group (the gap is now 2.5 um).
   The comparators' bottom exits keep 1 um clear of the matrix's own
   reference columns, which the script notes.

   The offset and settle rows of CI still simulate the schematic
   quantizer, because ``signoff/ctdsm.toml`` gives it no layout yet.

   Threshold settling fails on the extracted quantizer under the chip's
   loads. At ss_m20C_1v08, with the extracted quantizer driven by the
   decoder's gate netlist and the clock buffer, both DACs on the DAC
   nets, the top level's 40 fF on each DAC net and 10 fF on each select,
   the comparator inputs through 100 ohm a side and each code step held
   four cycles, the thresholds of comparators 1 and 2 are not within
   2 mV at the sampling edge, 2.5 ns after the register edge, on the
   steps between codes 0 and 3. The schematic quantizer under the same
   loads settles in time, and so does the extracted one with one
   inverter on each DAC net; only the two together miss. The cause is
   the path of decoder_setup_slack (note 4.3): the code 0 and 3 selects
   come from the flip-flops that also drive the DAC nets, and reach the
   matrix late. The settle bench drives the schematic quantizer with one
   inverter on each DAC net, and the reference_settling row of the drawn
   quantizer starts at the select buffer input, after that delay, so
   neither shows the miss. The case was simulated with a deck that is
   not committed, so no figure of it is given here; the settle bench
   under these loads is to give them. The fix is the netlist change of
   note 4.3. Until the settle bench carries the extracted quantizer and
   these loads, the row stands in ``signoff/pending`` as
   threshold_settling_extracted, because signoff fails a pending row
   under which nothing fails, and the settle bench as it stands meets
   ctdsm:spec:threshold_settling.
