* ----------------------------------------------------------------------
* ota2.spice           Second integrator opamp
* ----------------------------------------------------------------------
* The amplifier and its CMFB are separate subcircuits so that the loop-gain
* benches can open both loops at the output pins.

.subckt ota2_amp INP INN OUTP OUTN VCM CMC NB IBIAS AVDD AVSS

* ---- Bias from the IBIAS sink ----------------------------------------
XMPB   IBIAS IBIAS AVDD  AVDD  sg13_lv_pmos w=8u     l=0.5u  ng=4  as=2.04p   ad=1.36p   ps=14.04u  pd=9.36u   ; diode for the 20 uA bias sink, gm/Id 11
XMPN   NB    IBIAS AVDD  AVDD  sg13_lv_pmos w=8u     l=0.5u  ng=4  as=2.04p   ad=1.36p   ps=14.04u  pd=9.36u   ; copies IBIAS into the tail bias diode
XMNB   NB    NB    AVSS  AVSS  sg13_lv_nmos w=4u     l=0.5u  ng=2  as=1.36p   ad=0.68p   ps=9.36u   pd=4.68u   ; 2.5 uA/sq, keeps every tail in saturation at 1.08 V
XMPO   NO    IBIAS AVDD  AVDD  sg13_lv_pmos w=8u     l=0.5u  ng=4  as=2.04p   ad=1.36p   ps=14.04u  pd=9.36u   ; second copy, for the output sinks
XMNO   NO    NO    AVSS  AVSS  sg13_lv_nmos w=2u     l=0.5u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; 5 uA/sq, keeps M7 and M8 small at the outputs

* ---- Replica of half the first stage ---------------------------------
XMPR   PR    PR    AVDD  AVDD  sg13_lv_pmos w=16u    l=1u    ng=8  as=3.4p    ad=2.72p   ps=23.4u   pd=18.72u  ; replica load, same density as M3A
XMR1   PR    VCM   RT    AVSS  sg13_lv_nmos w=6u     l=0.5u  ng=2  as=2.04p   ad=1.02p   ps=13.36u  pd=6.68u   ; input replica at VCM holds RT at the TAIL voltage
XMNR   RT    NB    AVSS  AVSS  sg13_lv_nmos w=4u     l=0.5u  ng=2  as=1.36p   ad=0.68p   ps=9.36u   pd=4.68u   ; 1/9 of MT at the same drain voltage

* ---- First stage -----------------------------------------------------
XMT    TAIL  NB    AVSS  AVSS  sg13_lv_nmos w=36u    l=0.5u  ng=18 as=6.8p    ad=6.12p   ps=46.8u   pd=42.12u  ; 9 x MNB, 165 uA
XM1    X1    INP   TAIL  AVSS  sg13_lv_nmos w=24u    l=0.5u  ng=8  as=5.1p    ad=4.08p   ps=33.4u   pd=26.72u  ; gm/Id 15 for 1.2 mS, L 0.5 um for low VT at 0.6 V
XM2    X2    INN   TAIL  AVSS  sg13_lv_nmos w=24u    l=0.5u  ng=8  as=5.1p    ad=4.08p   ps=33.4u   pd=26.72u  ; matches M1
XM3A   X1    PR    AVDD  AVDD  sg13_lv_pmos w=44.1u  l=1u    ng=21 as=7.854p  ad=7.854p  ps=53.68u  pd=53.68u  ; fixed 3/5 of the load, long for low flicker noise
XM4A   X2    PR    AVDD  AVDD  sg13_lv_pmos w=44.1u  l=1u    ng=21 as=7.854p  ad=7.854p  ps=53.68u  pd=53.68u  ; matches M3A
XM3B   X1    CMC   AVDD  AVDD  sg13_lv_pmos w=7.5u   l=0.25u ng=3  as=1.7p    ad=1.7p    ps=11.36u  pd=11.36u  ; CMFB share, 28 uA, short so the CMC pole stays high
XM4B   X2    CMC   AVDD  AVDD  sg13_lv_pmos w=7.5u   l=0.25u ng=3  as=1.7p    ad=1.7p    ps=11.36u  pd=11.36u  ; matches M3B
XM3X   X1    X2    AVDD  AVDD  sg13_lv_pmos w=0.77u  l=0.18u       as=0.2618p ad=0.2618p ps=2.22u   pd=2.22u   ; cancels 2/3 of the conductance at X1, L as M5 to track it
XM4X   X2    X1    AVDD  AVDD  sg13_lv_pmos w=0.77u  l=0.18u       as=0.2618p ad=0.2618p ps=2.22u   pd=2.22u   ; matches M3X

* ---- Second stage and compensation -----------------------------------
XM5    OUTP  X1    AVDD  AVDD  sg13_lv_pmos w=70u    l=0.18u ng=28 as=12.75p  ad=11.9p   ps=85.2u   pd=79.52u  ; 370 uA at gm/Id 11, wide for headroom at 0.9 V out, short for the output pole
XM6    OUTN  X2    AVDD  AVDD  sg13_lv_pmos w=70u    l=0.18u ng=28 as=12.75p  ad=11.9p   ps=85.2u   pd=79.52u  ; matches M5
XM7    OUTP  NO    AVSS  AVSS  sg13_lv_nmos w=34u    l=0.5u  ng=17 as=6.12p   ad=6.12p   ps=42.12u  pd=42.12u  ; 17 x MNO
XM8    OUTN  NO    AVSS  AVSS  sg13_lv_nmos w=34u    l=0.5u  ng=17 as=6.12p   ad=6.12p   ps=42.12u  pd=42.12u  ; matches M7
XRZP   X1    ZP    AVSS  rppd w=2e-6 l=4e-6                                                                       ; 550 ohm, about 2/gm of M5, zero above the crossing
XRZN   X2    ZN    AVSS  rppd w=2e-6 l=4e-6                                                                       ; matches RZP
XCCP   OUTP  ZP    cap_cmim w=14e-6 l=14e-6                                                                       ; 0.29 pF sets the 400 MHz loop crossing
XCCN   OUTN  ZN    cap_cmim w=14e-6 l=14e-6                                                                       ; matches CCP

.ends ota2_amp

.subckt ota2_cmfb OUTP OUTN VCM CMC NB AVDD AVSS

* ---- Output common-mode sense ----------------------------------------
XRSP   OUTP  CMS   AVSS  rppd w=0.5e-6 l=97e-6                                                                    ; 50 k, light load on the output
XRSN   OUTN  CMS   AVSS  rppd w=0.5e-6 l=97e-6                                                                    ; matches RSP
XCSP   OUTP  CMS   cap_cmim w=8.2e-6 l=8.2e-6                                                                     ; 100 fF keeps the sense divider flat past the CM crossing
XCSN   OUTN  CMS   cap_cmim w=8.2e-6 l=8.2e-6                                                                     ; matches CSP

* ---- Error amplifier -------------------------------------------------
XMCT   CT    NB    AVSS  AVSS  sg13_lv_nmos w=12u    l=0.5u  ng=6  as=2.72p   ad=2.04p   ps=18.72u  pd=14.04u  ; 3 x MNB, 55 uA
XMC1   CMC   CMS   CT    AVSS  sg13_lv_nmos w=9u     l=0.5u  ng=3  as=2.04p   ad=2.04p   ps=13.36u  pd=13.36u  ; density of M1, so CT sits at the TAIL voltage
XMC2   CR    VCM   CT    AVSS  sg13_lv_nmos w=9u     l=0.5u  ng=3  as=2.04p   ad=2.04p   ps=13.36u  pd=13.36u  ; matches MC1
XMC3   CMC   CMC   AVDD  AVDD  sg13_lv_pmos w=7.5u   l=0.25u ng=3  as=1.7p    ad=1.7p    ps=11.36u  pd=11.36u  ; same size as M3B, mirror ratio 1
XMC4   CR    CR    AVDD  AVDD  sg13_lv_pmos w=7.5u   l=0.25u ng=3  as=1.7p    ad=1.7p    ps=11.36u  pd=11.36u  ; balances MC3

.ends ota2_cmfb

.subckt ota2 INP INN OUTP OUTN VCM IBIAS AVDD AVSS
XAMP  INP INN OUTP OUTN VCM CMC NB IBIAS AVDD AVSS ota2_amp
XCMFB OUTP OUTN VCM CMC NB AVDD AVSS ota2_cmfb
.ends ota2
