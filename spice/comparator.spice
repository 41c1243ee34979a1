.subckt comparator VDD VSS INP INN FBP FBN VCMI IBIAS PH1 PH1B PH2 PH2B PH2E PHC CMP

* SUBTRACTOR
* The top plates are released by PH2E before PH2 opens, so the held charge is
* set at VCMI and each top plate sits at VCMI + FB - IN during PH1.
XCSP topp botp cap_cmim w=40u l=40u              ; 2.4 pF, sampled kT/C near 70 uV hot with the gate load
XCSN topn botn cap_cmim w=40u l=40u

XTINP botp PH2 INP VSS sg13_lv_nmos w=1u l=0.13u  ; input TG, about 3 kOhm, settles 2.4 pF in tens of ns
XTIPP botp PH2B INP VDD sg13_lv_pmos w=2u l=0.13u
XTINN botn PH2 INN VSS sg13_lv_nmos w=1u l=0.13u
XTIPN botn PH2B INN VDD sg13_lv_pmos w=2u l=0.13u

XTFNP botp PH1 FBP VSS sg13_lv_nmos w=1u l=0.13u  ; feedback TG, same as the input TG
XTFPP botp PH1B FBP VDD sg13_lv_pmos w=2u l=0.13u
XTFNN botn PH1 FBN VSS sg13_lv_nmos w=1u l=0.13u
XTFPN botn PH1B FBN VDD sg13_lv_pmos w=2u l=0.13u

XRSP topp PH2E VCMI VSS sg13_lv_nmos w=0.6u l=0.13u  ; small for low injection, still settles in PH2E
XRSN topn PH2E VCMI VSS sg13_lv_nmos w=0.6u l=0.13u

XWTP topp VSS cparasitic c=5f
XWTN topn VSS cparasitic c=5f
XWBP botp VSS cparasitic c=5f
XWBN botn VSS cparasitic c=5f

* BIAS
XNB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u   ; 5 uA diode on the pin
XNM pbias IBIAS VSS VSS sg13_lv_nmos w=0.8u l=2u ; 1 uA, keeps the preamp within 10 uA
XPB pbias pbias VDD VDD sg13_lv_pmos w=2u l=1u
XPT1 tail pbias VDD VDD sg13_lv_pmos w=6u l=1u ng=3   ; 3 units each, 9 uA tail
XPT2 tail pbias VDD VDD sg13_lv_pmos w=6u l=1u ng=3
XPT3 tail pbias VDD VDD sg13_lv_pmos w=6u l=1u ng=3

* PREAMPLIFIER
* Body tied to the tail to win headroom at the 0.5 V input common mode.
XPIP outn topp tail tail sg13_lv_pmos w=32u l=1u ng=8   ; weak inversion, 32 um2 trades 1/f against gate load
XPIN outp topn tail tail sg13_lv_pmos w=32u l=1u ng=8

XNDP outn outn VSS VSS sg13_lv_nmos w=2u l=8u      ; diode load, long for low gm and 1/f
XNDN outp outp VSS VSS sg13_lv_nmos w=2u l=8u
XNXP outn outp VSS VSS sg13_lv_nmos w=1.7u l=8u    ; cross-coupled at 0.85 of the diode, gain near 20
XNXN outp outn VSS VSS sg13_lv_nmos w=1.7u l=8u

XCL outp outn cap_cmim w=33u l=33u               ; 1.6 pF across, pole near 200 kHz limits the noise bandwidth

* The output pole is slower than a clock, so the outputs are shorted in PH2
* to keep the previous decision's input out of the next one.
XEQ outp PH2 outn VSS sg13_lv_nmos w=0.5u l=0.13u

XWOP outp VSS cparasitic c=5f
XWON outn VSS cparasitic c=5f

* STRONGARM
* PMOS input, outputs reset low while PHC is low. The side fed by outn wins,
* and sets CMP, when topp is above topn. The caps on the drain nodes of the
* input pair set the integration time and keep the latch noise near 0.2 mV,
* which the preamplifier gain then divides.
XICK clkb PHC VDD VSS sg13g2_inv_2

XST stail clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSIP midp outn stail VDD sg13_lv_pmos w=8u l=0.15u ng=4   ; wide for low I/gm, L above minimum for offset
XSIN midn outp stail VDD sg13_lv_pmos w=8u l=0.15u ng=4
XCMP midp VSS cap_cmim w=10u l=10u                      ; 150 fF integration cap
XCMN midn VSS cap_cmim w=10u l=10u
XSPP latp latn midp VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSPN latn latp midn VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSNP latp latn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XSNN latn latp VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

XRLP latp clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRLN latn clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRMP midp clkb VSS VSS sg13_lv_nmos w=1u l=0.13u
XRMN midn clkb VSS VSS sg13_lv_nmos w=1u l=0.13u

XWCK clkb VSS cparasitic c=5f

* The latch outputs carry 10 fF each, so that the simulator's step control sees
* regeneration start before the SR latch flips. Without them a whole-coder
* transient stopped in the regeneration. Decision time grows by 0.06 ns at tt.
XCLP latp VSS cap_cmim w=2.6u l=2.6u
XCLN latn VSS cap_cmim w=2.6u l=2.6u

* SR LATCH
* The cross-coupled input goes to pin A, next to the output, as it switches
* last in a flip. The set and reset inputs then hold the stack nodes at VSS.
XISP setb latp VDD VSS sg13g2_inv_1
XISN rstb latn VDD VSS sg13g2_inv_1
XNQ CMP cmpb setb VDD VSS sg13g2_nand2_1
XNQB cmpb CMP rstb VDD VSS sg13g2_nand2_1

.ends
