* ----------------------------------------------------------------------
* comparator.spice     Split-tail StrongARM comparator (notes 3.5, 3.19)
* ----------------------------------------------------------------------
* OUT goes high when INP - INN is above REFP - REFN. One pair sets INP
* against REFP and the other REFN against INN, each on its own narrow
* tail, so both pairs sit near balance at every threshold of the
* matrix. Both pairs share the latch drains DL and DR; OR above OL
* after the decision sets OUT high. A NOR SR latch behind one inverter
* a side holds OUT through the reset phase.
.subckt comparator INP INN REFP REFN CLK OUT AVDD AVSS

* ---- Tails, one a pair -----------------------------------------------
XMTA   TA   CLK  AVSS AVSS sg13_lv_nmos w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; narrow: slow integration, more gain ahead of the latch
XMTB   TB   CLK  AVSS AVSS sg13_lv_nmos w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XMTA

* ---- Input pairs -----------------------------------------------------
XMINP  DL   INP  TA   AVSS sg13_lv_nmos w=16u  l=0.6u  ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; 9.6 um2 for offset
XMREFP DR   REFP TA   AVSS sg13_lv_nmos w=16u  l=0.6u  ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; balances XMINP at the threshold
XMREFN DL   REFN TB   AVSS sg13_lv_nmos w=16u  l=0.6u  ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMINN  DR   INN  TB   AVSS sg13_lv_nmos w=16u  l=0.6u  ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; balances XMREFN at the threshold

* ---- Kickback cancellation -------------------------------------------
* Pair A sits higher than pair B by half the threshold and pair B lower
* by as much, so XMREFP and XMREFN draw channel charge from the
* reference nodes at evaluation that differs in proportion to the
* threshold. Without dummies this pulled the thresholds about 11 %
* towards zero (10.2, -3.8, -16.4 mV at typ on a two-cycle reference).
* Each dummy holds a channel during reset that follows its gate voltage
* and gives the charge back when CLK rises.
XMKP   CLK  REFP CLK  AVSS sg13_lv_nmos w=2.5u l=0.6u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; nulls the error within 2 mV at the four corners
XMKN   CLK  REFN CLK  AVSS sg13_lv_nmos w=2.5u l=0.6u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; matches XMKP

* ---- Cross-coupled latch ----------------------------------------------
* Lengths above the minimum: the kit's fixed spread of L dominates at 0.13u.
XMLNL  OL   OR   DL   AVSS sg13_lv_nmos w=10u  l=0.3u  ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMLNR  OR   OL   DR   AVSS sg13_lv_nmos w=10u  l=0.3u  ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMLPL  OL   OR   AVDD AVDD sg13_lv_pmos w=6u   l=0.18u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMLPR  OR   OL   AVDD AVDD sg13_lv_pmos w=6u   l=0.18u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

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
