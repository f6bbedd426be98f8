* ----------------------------------------------------------------------
* ota1.spice           First integrator opamp
* ----------------------------------------------------------------------
* The amplifier and its CMFB are separate subcircuits so that the loop-gain
* benches can open both loops at the output pins.

.subckt ota1_amp INP INN OUTP OUTN VCM CMC NB IBIAS AVDD AVSS

* ---- Bias from the IBIAS sink ----------------------------------------
XMPB   IBIAS IBIAS AVDD  AVDD  sg13_lv_pmos w=8u     l=0.5u  ng=4  as=2.04p   ad=1.36p   ps=14.04u  pd=9.36u   ; diode for the 20 uA bias sink, gm/Id 11
XMPN   NB    IBIAS AVDD  AVDD  sg13_lv_pmos w=8u     l=0.5u  ng=4  as=2.04p   ad=1.36p   ps=14.04u  pd=9.36u   ; copies IBIAS into the tail bias diode
XMNB   NB    NB    AVSS  AVSS  sg13_lv_nmos w=4u     l=0.5u  ng=2  as=1.36p   ad=0.68p   ps=9.36u   pd=4.68u   ; 2.5 uA/sq, keeps every tail in saturation at 1.08 V
XMPO   NO    IBIAS AVDD  AVDD  sg13_lv_pmos w=8u     l=0.5u  ng=4  as=2.04p   ad=1.36p   ps=14.04u  pd=9.36u   ; second copy, for the output sinks
XMNO   NO    NO    AVSS  AVSS  sg13_lv_nmos w=2u     l=0.5u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; 5 uA/sq, keeps M7 and M8 small at the outputs

* ---- Replica of half the first stage ---------------------------------
XMPR   PR    PR    AVDD  AVDD  sg13_lv_pmos w=16u    l=1u    ng=8  as=3.4p    ad=2.72p   ps=23.4u   pd=18.72u  ; replica load, same density as M3A
XMR1   PR    VCM   RT    AVSS  sg13_lv_nmos w=6u     l=0.5u  ng=2  as=2.04p   ad=1.02p   ps=13.36u  pd=6.68u   ; input replica at VCM holds RT at the TAIL voltage
XMNR   RT    NB    AVSS  AVSS  sg13_lv_nmos w=4u     l=0.5u  ng=2  as=1.36p   ad=0.68p   ps=9.36u   pd=4.68u   ; 1/13 of MT at the same drain voltage

* ---- First stage -----------------------------------------------------
XMT    TAIL  NB    AVSS  AVSS  sg13_lv_nmos w=52u    l=0.5u  ng=26 as=9.52p   ad=8.84p   ps=65.52u  pd=60.84u  ; 13 x MNB, 235 uA
XM1    X1    INP   TAIL  AVSS  sg13_lv_nmos w=36u    l=0.5u  ng=12 as=7.14p   ad=6.12p   ps=46.76u  pd=40.08u  ; gm/Id 15 for 1.75 mS, L 0.5 um for low VT at 0.6 V
XM2    X2    INN   TAIL  AVSS  sg13_lv_nmos w=36u    l=0.5u  ng=12 as=7.14p   ad=6.12p   ps=46.76u  pd=40.08u  ; matches M1
XM3A   X1    PR    AVDD  AVDD  sg13_lv_pmos w=65.6u  l=1u    ng=32 as=11.849p ad=11.152p ps=81.26u  pd=76.48u  ; fixed 3/5 of the load, long for low flicker noise, holds M3B at half the CMFB tail
XM4A   X2    PR    AVDD  AVDD  sg13_lv_pmos w=65.6u  l=1u    ng=32 as=11.849p ad=11.152p ps=81.26u  pd=76.48u  ; matches M3A
XM3B   X1    CMC   AVDD  AVDD  sg13_lv_pmos w=10u    l=0.25u ng=4  as=2.55p   ad=1.7p    ps=17.04u  pd=11.36u  ; CMFB share, 37 uA, short so the CMC pole stays high
XM4B   X2    CMC   AVDD  AVDD  sg13_lv_pmos w=10u    l=0.25u ng=4  as=2.55p   ad=1.7p    ps=17.04u  pd=11.36u  ; matches M3B
XM3X   X1    X2    AVDD  AVDD  sg13_lv_pmos w=1.2u   l=0.18u       as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u   ; cancels 2/3 of the conductance at X1, L as M5, wide enough to hold its gm beside the wider M5
XM4X   X2    X1    AVDD  AVDD  sg13_lv_pmos w=1.2u   l=0.18u       as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u   ; matches M3X

* ---- Second stage and compensation -----------------------------------
XM5    OUTP  X1    AVDD  AVDD  sg13_lv_pmos w=110u   l=0.18u ng=44 as=19.55p  ad=18.7p   ps=130.64u pd=124.96u ; 600 uA at gm/Id 11, wide for headroom at 0.9 V out, short for the output pole
XM6    OUTN  X2    AVDD  AVDD  sg13_lv_pmos w=110u   l=0.18u ng=44 as=19.55p  ad=18.7p   ps=130.64u pd=124.96u ; matches M5
XM7    OUTP  NO    AVSS  AVSS  sg13_lv_nmos w=56u    l=0.5u  ng=28 as=10.2p   ad=9.52p   ps=70.2u   pd=65.52u  ; 28 x MNO
XM8    OUTN  NO    AVSS  AVSS  sg13_lv_nmos w=56u    l=0.5u  ng=28 as=10.2p   ad=9.52p   ps=70.2u   pd=65.52u  ; matches M7
XRZP   X1    ZP    AVSS  rppd w=2e-6 l=4e-6                                                                       ; 550 ohm, about 3.6/gm of M5, zero above the crossing
XRZN   X2    ZN    AVSS  rppd w=2e-6 l=4e-6                                                                       ; matches RZP
XCCP   OUTP  ZP    cap_cmim w=13.7e-6 l=13.7e-6                                                                   ; 0.28 pF sets the 650 MHz loop crossing
XCCN   OUTN  ZN    cap_cmim w=13.7e-6 l=13.7e-6                                                                   ; matches CCP

.ends ota1_amp

.subckt ota1_cmfb OUTP OUTN VCM CMC NB AVDD AVSS

* ---- Output common-mode sense ----------------------------------------
XRSP   OUTP  CMS   AVSS  rppd w=0.5e-6 l=97e-6                                                                    ; 50 k, light load on the output
XRSN   OUTN  CMS   AVSS  rppd w=0.5e-6 l=97e-6                                                                    ; matches RSP
XCSP   OUTP  CMS   cap_cmim w=9.95e-6 l=9.95e-6                                                                   ; 150 fF keeps the sense divider flat past the CM crossing with bcs passives
XCSN   OUTN  CMS   cap_cmim w=9.95e-6 l=9.95e-6                                                                   ; matches CSP

* ---- Error amplifier -------------------------------------------------
XMCT   CT    NB    AVSS  AVSS  sg13_lv_nmos w=16u    l=0.5u  ng=8  as=3.4p    ad=2.72p   ps=23.4u   pd=18.72u  ; 4 x MNB, 73 uA
XMC1   CMC   CMS   CT    AVSS  sg13_lv_nmos w=12u    l=0.5u  ng=4  as=3.06p   ad=2.04p   ps=20.04u  pd=13.36u  ; density of M1, so CT sits at the TAIL voltage
XMC2   CR    VCM   CT    AVSS  sg13_lv_nmos w=12u    l=0.5u  ng=4  as=3.06p   ad=2.04p   ps=20.04u  pd=13.36u  ; matches MC1
XMC3   CMC   CMC   AVDD  AVDD  sg13_lv_pmos w=10u    l=0.25u ng=4  as=2.55p   ad=1.7p    ps=17.04u  pd=11.36u  ; same size as M3B, mirror ratio 1
XMC4   CR    CR    AVDD  AVDD  sg13_lv_pmos w=10u    l=0.25u ng=4  as=2.55p   ad=1.7p    ps=17.04u  pd=11.36u  ; balances MC3

.ends ota1_cmfb

.subckt ota1 INP INN OUTP OUTN VCM IBIAS AVDD AVSS
XAMP  INP INN OUTP OUTN VCM CMC NB IBIAS AVDD AVSS ota1_amp
XCMFB OUTP OUTN VCM CMC NB AVDD AVSS ota1_cmfb
.ends ota1
