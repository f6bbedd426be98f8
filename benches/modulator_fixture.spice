* ----------------------------------------------------------------------
* modulator_fixture.spice  Supplies, references and clock of the modulator
* ----------------------------------------------------------------------
* Needs trel (reset release) and supply_start (supply at t = 0, in units of
* the final value) from the deck. The input sources are the deck's own.

* supplies, 100 ns ramp from supply_start
VAVDD   AVDDS 0 pwl(0 {supply_start*vdd}  100n {vdd})
VDVDD   DVDDS 0 pwl(0 {supply_start*dvdd} 100n {dvdd})

* package, one bond wire and its pad a pin
* Each pad carries its 0.5 pF to the substrate, which also gives the
* node between a bond wire and its pad a capacitance of its own.
LAVDD   AVDDS AVDDW 2n
RAVDD   AVDDW AVDD  0.15
CAVDD   AVDDW 0     0.5p
LAVSS   0     AVSSW 2n
RAVSS   AVSSW AVSS  0.15
CAVSS   AVSSW 0     0.5p
LDVDD   DVDDS DVDDW 2n
RDVDD   DVDDW DVDD  0.15
CDVDD   DVDDW 0     0.5p
LDVSS   0     DVSSW 2n
RDVSS   DVSSW DVSS  0.15
CDVSS   DVSSW 0     0.5p

* bench references through their source impedance
VREFP   REFPS 0 0.85
RREFP   REFPS VREFP 1
VREFN   REFNS 0 0.35
RREFN   REFNS VREFN 1
VVCM    VCMS  0 0.6
RVCM    VCMS  VCM 50

* clock and reset through 50 ohm
VCLK    CLKS  0 pulse(0 {dvdd} 2.5n 50p 50p 2.45n 5n)
RCLK    CLKS  CLK 50
VRST    RSTS  0 pwl(0 0 {trel} 0 {trel+50p} {dvdd})
RRST    RSTS  RST_N 50

* device under test, output pins loaded like a pad driver input
XDUT    VINP VINN VREFP VREFN VCM CLK RST_N DOUT1 DOUT0 AVDD AVSS DVDD DVSS ctdsm
CDOUT1  DOUT1 0 20f
CDOUT0  DOUT0 0 20f
