* ----------------------------------------------------------------------
* comparator.spice     StrongARM comparator with reference pair
* ----------------------------------------------------------------------
.subckt comparator INP INN REFP REFN CLK OUT AVDD AVSS

* ---- Tail and input pairs --------------------------------------------
XMTAIL TAIL CLK  AVSS AVSS sg13_lv_nmos w=8u   l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  ; short for a fast start
XMINP  DL   INP  TAIL AVSS sg13_lv_nmos w=8u   l=0.6u  ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  ; 4.8 um2 for offset, long L for low VT
XMINN  DR   INN  TAIL AVSS sg13_lv_nmos w=8u   l=0.6u  ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  ; matches XMINP
XMREFN DL   REFN TAIL AVSS sg13_lv_nmos w=8u   l=0.6u  ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  ; equal to the signal pair, so gain 1
XMREFP DR   REFP TAIL AVSS sg13_lv_nmos w=8u   l=0.6u  ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  ; matches XMREFN

* ---- Kickback cancellation -------------------------------------------
* The reference nodes sit behind some kohm of matrix, so the channel
* charge that the reference pair takes at evaluation would pull the
* threshold about 15% towards zero. Each dummy holds a channel during
* reset and gives its charge back when CLK rises. A third of the pair's
* width nulls the error at the typical corner.
XMKP   CLK  REFP CLK  AVSS sg13_lv_nmos w=2.6u l=0.6u  as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; a third of XMREFP
XMKN   CLK  REFN CLK  AVSS sg13_lv_nmos w=2.6u l=0.6u  as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; a third of XMREFN

* ---- Cross-coupled latch ----------------------------------------------
XMLNL  OL   OR   DL   AVSS sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; regenerates before the pairs enter triode
XMLNR  OR   OL   DR   AVSS sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMLPL  OL   OR   AVDD AVDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMLPR  OR   OL   AVDD AVDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ---- Reset while CLK is low -------------------------------------------
XMRSOL OL   CLK  AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge well within 2.5 ns
XMRSOR OR   CLK  AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSDL DL   CLK  AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clears the last decision
XMRSDR DR   CLK  AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Output buffers ---------------------------------------------------
* Two inverters a side keep the SR latch state off OL and OR. Driven
* straight, its Miller load moved the threshold by about 15 mV.
XMBLN  OLB  OL   AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; light load on the latch
XMBLP  OLB  OL   AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBRN  ORB  OR   AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBRP  ORB  OR   AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDLN  SL   OLB  AVSS AVSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDLP  SL   OLB  AVDD AVDD sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDRN  SR   ORB  AVSS AVSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDRP  SR   ORB  AVDD AVDD sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- NAND SR latch ----------------------------------------------------
XMSPA  OUT  SL   AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSPB  OUT  OUTB AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSNA  OUT  SL   SN   AVSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSNB  SN   OUTB AVSS AVSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPA  OUTB SR   AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRPB  OUTB OUT  AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNA  OUTB SR   RN   AVSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNB  RN   OUT  AVSS AVSS sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
