CTDSM -3 dBFS sine, SNDR from 1088 output codes
* ----------------------------------------------------------------------
* sine.sp              Sine bench of the whole modulator
* ----------------------------------------------------------------------
.include $ROOT/spice/ctdsm.spice
.include $ROOT/build/decoder/decoder.spice
* From the operating point at full supply, with the decoder in reset; the
* DC bench covers the supply ramp. RST_N rises in the middle of a CLK low
* phase, 1.25 ns from either clock edge.
.param supply_start = 1
.param trel = 21.25n
.include $ROOT/benches/modulator_fixture.spice

* 5 cycles in 1088 samples (919.1 kHz) keeps the third harmonic and
* its Hann leakage inside the 3 MHz band
.param fin = '5 / 1088 * 200e6'
.param ain = 0.176777
VINP    INPS  0 sin(0.6 {ain}  {fin})
RINP    INPS  VINP 50
VINN    INNS  0 sin(0.6 {-ain} {fin})
RINN    INNS  VINN 50

* The step is capped at 50 ps, a hundredth of the clock period. Longer
* steps let a Newton iteration run away through a deciding comparator
* into NaN, and the run then stops with a time step too small (design
* notes 3.11 and 3.20). Gear damps the ringing of the package inductance.
.options method=gear reltol=1e-3 itl4=100 rshunt=1e12 abstol=1e-10 klu
.save v(clk) v(rst_n) v(dout1) v(dout0) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.tran 0.5n 5.625u 0 50p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let int1p = v(xdut.o1p)
let int1n = v(xdut.o1n)
let int2p = v(xdut.o2p)
let int2n = v(xdut.o2n)
wrdata sine.dat clk rst_n dout1 dout0 int1p int1n int2p int2n
.endc
.end
