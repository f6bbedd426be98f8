* ----------------------------------------------------------------------
* comparator.spice     Split-tail StrongARM comparator
* ----------------------------------------------------------------------
* OUT goes high when INP - INN is above REFP - REFN. One pair sets INP
* against REFP and the other REFN against INN, each on its own tail, so
* both pairs sit near balance at every threshold of the matrix. Both
* pairs share the latch drains DL and DR; OR above OL after the decision
* sets OUT high. A NOR SR latch behind one inverter a side holds OUT
* through the reset phase.
.subckt comparator INP INN REFP REFN CLK OUT AVDD AVSS

* ---- Tails, one a pair -----------------------------------------------
* 3u/0.5u is a compromise. With 1u tails the pairs integrate longer, but
* after the decision the tails take about 2 ns to pull the pairs' channels
* to ground, so the reference nodes were still moving late in the
* evaluation (threshold settling 4.4 to 4.6 ns) and the drains of a
* balanced latch sat at 0.15 V in the OTA benches. Wider tails draw a
* larger kickback (below), which the dummies must null.
XMTA   TA   CLK  AVSS AVSS sg13_lv_nmos w=3u   l=0.5u  as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMTB   TB   CLK  AVSS AVSS sg13_lv_nmos w=3u   l=0.5u  as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; matches XMTA

* ---- Input pairs -----------------------------------------------------
* 6 um2 a device: about 3.2 mV of the offset sigma. Larger pairs load the
* reference nodes more in evaluation and settle later (16u missed the
* settling row at the ss corners).
XMINP  DL   INP  TA   AVSS sg13_lv_nmos w=10u  l=0.6u  ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMREFP DR   REFP TA   AVSS sg13_lv_nmos w=10u  l=0.6u  ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; balances XMINP at the threshold
XMREFN DL   REFN TB   AVSS sg13_lv_nmos w=10u  l=0.6u  ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMINN  DR   INN  TB   AVSS sg13_lv_nmos w=10u  l=0.6u  ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; balances XMREFN at the threshold

* ---- Kickback cancellation -------------------------------------------
* Pair A sits higher than pair B by about the threshold, and so does its
* tail. The tails are in triode, so pair A draws more current and takes
* more channel charge from REFP than pair B takes from REFN. Without
* dummies this pulled the thresholds 20 % or more towards zero. Each
* dummy holds a channel during reset that follows its gate voltage and
* gives the charge back when CLK rises. 2.5u nulls the error at typ and
* is as much as the matrix_tau row leaves (0.347 ns at ss_m20C_1v08).
XMKP   CLK  REFP CLK  AVSS sg13_lv_nmos w=2.5u l=0.6u  as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMKN   CLK  REFN CLK  AVSS sg13_lv_nmos w=2.5u l=0.6u  as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; matches XMKP

* ---- Cross-coupled latch ----------------------------------------------
* Lengths above the minimum: the kit's fixed spread of L dominates at
* 0.13u. The PMOS is kept at 4u so that a balanced latch (the OTA benches'
* operating point) draws little enough through the tails to leave the
* drains within a tenth of the supply of ground at ff_m20C_1v32.
XMLNL  OL   OR   DL   AVSS sg13_lv_nmos w=10u  l=0.3u  ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMLNR  OR   OL   DR   AVSS sg13_lv_nmos w=10u  l=0.3u  ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMLPL  OL   OR   AVDD AVDD sg13_lv_pmos w=4u   l=0.18u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMLPR  OR   OL   AVDD AVDD sg13_lv_pmos w=4u   l=0.18u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ---- Reset while CLK is low -------------------------------------------
XMRSOL OL   CLK  AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSOR OR   CLK  AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSDL DL   CLK  AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clears the last decision
XMRSDR DR   CLK  AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Inverters, one a side --------------------------------------------
* OLB and ORB rest low in reset; the side whose latch node falls sets
* or resets the NOR latch.
XMBLN  OLB  OL   AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; light load on the latch
XMBLP  OLB  OL   AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBRN  ORB  OR   AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBRP  ORB  OR   AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- NOR SR latch: OUT = NOR(ORB, OUTB), OUTB = NOR(OLB, OUT) ---------
XMSPA  SP   ORB  AVDD AVDD sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSPB  OUT  OUTB SP   AVDD sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSNA  OUT  ORB  AVSS AVSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSNB  OUT  OUTB AVSS AVSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPA  RP   OLB  AVDD AVDD sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRPB  OUTB OUT  RP   AVDD sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRNA  OUTB OLB  AVSS AVSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNB  OUTB OUT  AVSS AVSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
