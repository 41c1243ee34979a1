.subckt comparator VDD VSS INP INN FBP FBN VCMI IBIAS PH1 PH1B PH2 PH2B PH2E PHC CMP PDB

* SUBTRACTOR
* The top plates are released by PH2E before PH2 opens, so the held charge is
* set at VCMI and each top plate sits at VCMI + FB - IN during PH1.
XCSP1 topp botp cap_cmim w=70u l=70u   ; two squares a side, 14.7 pF, sampled kT/C near 29 uV hot
XCSP2 topp botp cap_cmim w=70u l=70u
XCSN1 topn botn cap_cmim w=70u l=70u
XCSN2 topn botn cap_cmim w=70u l=70u

* Both TG halves are near threshold at mid-rail at ss_cold (1.14 V, -20 C), so
* they are sized for that case. Fingers stay at 2 and 4 um.
XTINP botp PH2 INP VSS sg13_lv_nmos w=16u l=0.13u ng=8   ; input TG, 1.6 kOhm at mid-rail at ss_cold, settles 16 pF in PH2
XTIPP botp PH2B INP VDD sg13_lv_pmos w=32u l=0.13u ng=8
XTINN botn PH2 INN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XTIPN botn PH2B INN VDD sg13_lv_pmos w=32u l=0.13u ng=8

XTFNP botp PH1 FBP VSS sg13_lv_nmos w=16u l=0.13u ng=8   ; feedback TG, same as the input TG
XTFPP botp PH1B FBP VDD sg13_lv_pmos w=32u l=0.13u ng=8
XTFNN botn PH1 FBN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XTFPN botn PH1B FBN VDD sg13_lv_pmos w=32u l=0.13u ng=8

XRSP topp PH2E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; 0.6 kOhm at ss_cold, small beside the input TG
XRSN topn PH2E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=2

* BIAS
XNB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u   ; 5 uA diode on the pin
XNM pbias IBIAS VSS VSS sg13_lv_nmos w=0.8u l=2u ; 1 uA
XPB pbias pbias VDD VDD sg13_lv_pmos w=2u l=1u
XPDB pbias PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; power-down, holds the tail mirror off
XPT1 tail pbias VDD VDD sg13_lv_pmos w=6u l=1u ng=3   ; 3 units each, 18 uA tail for the pair's thermal noise
XPT2 tail pbias VDD VDD sg13_lv_pmos w=6u l=1u ng=3
XPT3 tail pbias VDD VDD sg13_lv_pmos w=6u l=1u ng=3
XPT4 tail pbias VDD VDD sg13_lv_pmos w=6u l=1u ng=3
XPT5 tail pbias VDD VDD sg13_lv_pmos w=6u l=1u ng=3
XPT6 tail pbias VDD VDD sg13_lv_pmos w=6u l=1u ng=3

* PREAMPLIFIER
* Body tied to the tail to win headroom at the 0.5 V input common mode.
XPIP outn topp tail tail sg13_lv_pmos w=96u l=1u ng=12   ; weak inversion, 96 um2 for 1/f, top-plate share near 0.91
XPIN outp topn tail tail sg13_lv_pmos w=96u l=1u ng=12

XNDP outn outn VSS VSS sg13_lv_nmos w=16u l=8u      ; diode load, long for 1/f, wide so the outputs sit near 0.23 V at ff_hot
XNDN outp outp VSS VSS sg13_lv_nmos w=16u l=8u
XNXP outn outp VSS VSS sg13_lv_nmos w=13.6u l=8u    ; cross-coupled at 0.85 of the diode, gain near 12
XNXN outp outn VSS VSS sg13_lv_nmos w=13.6u l=8u

XCL outp outn cap_cmim w=46u l=46u               ; 3.2 pF across, pole near 200 kHz limits the noise bandwidth

* The output pole is slower than a clock, so the outputs are shorted in PH2
* to keep the previous decision's input out of the next one.
XEQ outp PH2 outn VSS sg13_lv_nmos w=0.5u l=0.13u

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
