.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS PH1 PH1B PH2 PH2B RST FOLDP FOLDN CMC TAIL PD PDB

* BIAS
* The IBIAS diode is stacked on a cascode replica, so the mirrors below copy it at equal drain voltage.
XMB0C IBIAS IBIAS NB VSS sg13_lv_nmos w=20u l=1u ng=2            ; cascode replica
XMB0 NB NB VSS VSS sg13_lv_nmos w=26u l=6.5u ng=2                ; one sink unit at 5 uA, the CMFB reference
XMB1C VBP IBIAS N1C VSS sg13_lv_nmos w=20u l=1u ng=2
XMB1 N1 NB VSS VSS sg13_lv_nmos w=26u l=6.5u ng=2                ; 5 uA into the PMOS diode
XMB2 VBP VBP VDD VDD sg13_lv_pmos w=50u l=2u ng=5                ; PMOS unit, 5 uA
XMB3C VCP IBIAS N3C VSS sg13_lv_nmos w=10u l=1u
XMB3 N3 NB VSS VSS sg13_lv_nmos w=13u l=6.5u                     ; 2.5 uA
XMB4 VCP VCP VDD VDD sg13_lv_pmos w=4u l=6u                      ; strong inversion, sets load Vsd near 0.2 V
XMB5 VLS VBP VDD VDD sg13_lv_pmos w=12.5u l=2u                   ; 1.25 uA
XMB6 VLS VLS VSS VSS sg13_lv_nmos w=2u l=8u                      ; strong-inversion diode
XMB7 VDD VLS VREFX VSS sg13_lv_nmos w=20u l=2u ng=2              ; weak-inversion follower, VREFX = Vgs6 - Vgs7
XMB8 VREFX NB VSS VSS sg13_lv_nmos w=6.5u l=6.5u                 ; 1.25 uA

* INPUT PAIR AND TAIL
XMT TAIL VBP VDD VDD sg13_lv_pmos w=300u l=2u ng=30              ; six units, 30 uA
XMINP FOLDN INP TAIL TAIL sg13_lv_pmos w=200u l=1u ng=20         ; 200 um2 for offset and 1/f noise, near weak inversion
XMINN FOLDP INN TAIL TAIL sg13_lv_pmos w=200u l=1u ng=20

* SINKS, CONTROLLED BY THE CMFB
XMSP FOLDP CMC VSS VSS sg13_lv_nmos w=104u l=6.5u ng=8           ; 676 um2 at gm/Id near 17, Vdsat 0.16 V hot
XMSN FOLDN CMC VSS VSS sg13_lv_nmos w=104u l=6.5u ng=8

* CASCODES
XMCP OUTP GP FOLDP VSS sg13_lv_nmos w=20u l=1u ng=2              ; gate driven by the booster
XMCN OUTN GN FOLDN VSS sg13_lv_nmos w=20u l=1u ng=2
XMPCP OUTP VCP LDP VDD sg13_lv_pmos w=40u l=2u ng=4
XMPCN OUTN VCP LDN VDD sg13_lv_pmos w=40u l=2u ng=4
XMLP LDP VBP VDD VDD sg13_lv_pmos w=50u l=2u ng=5                ; one unit, 5 uA
XMLN LDN VBP VDD VDD sg13_lv_pmos w=50u l=2u ng=5

* GAIN BOOSTERS ON THE NMOS CASCODES
* The lv NMOS has an intrinsic gain near 30 at 0.2 V, so the fold node is held at VREFX to reach 66 dB.
XMATP ATP VBP VDD VDD sg13_lv_pmos w=10u l=2u                    ; 1 uA
XMA1P GP FOLDP ATP VDD sg13_lv_pmos w=8u l=1u
XMA2P AMP VREFX ATP VDD sg13_lv_pmos w=8u l=1u
XMM2P AMP AMP VSS VSS sg13_lv_nmos w=4u l=4u
XMM1P GP AMP VSS VSS sg13_lv_nmos w=4u l=4u
XMATN ATN VBP VDD VDD sg13_lv_pmos w=10u l=2u
XMA1N GN FOLDN ATN VDD sg13_lv_pmos w=8u l=1u
XMA2N AMN VREFX ATN VDD sg13_lv_pmos w=8u l=1u
XMM2N AMN AMN VSS VSS sg13_lv_nmos w=4u l=4u
XMM1N GN AMN VSS VSS sg13_lv_nmos w=4u l=4u

* DIFFERENTIAL COMPENSATION
* Two antiparallel halves keep the plate parasitics symmetric.
XCCA OUTP OUTN cap_cmim w=23u l=23u                              ; 0.8 pF each, 3.2 pF a side in differential mode
XCCB OUTN OUTP cap_cmim w=23u l=23u

* SWITCHED-CAPACITOR CMFB
* Cs holds VCM - V(NB) in steady state, so the sinks sit at the reference diode voltage with the outputs at VCM.
XCSP OUTP CMC cap_cmim w=11.5u l=11.5u                           ; 0.2 pF
XCSN OUTN CMC cap_cmim w=11.5u l=11.5u
XCRP CRAP CRBP cap_cmim w=11.5u l=11.5u                          ; Cr = Cs halves the error every clock
XCRN CRAN CRBN cap_cmim w=11.5u l=11.5u
XS1P OUTP PH1 CRAP VSS sg13_lv_nmos w=0.5u l=0.13u
XS1PB OUTP PH1B CRAP VDD sg13_lv_pmos w=1u l=0.13u
XS1N OUTN PH1 CRAN VSS sg13_lv_nmos w=0.5u l=0.13u
XS1NB OUTN PH1B CRAN VDD sg13_lv_pmos w=1u l=0.13u
XS2P CMC PH1 CRBP VSS sg13_lv_nmos w=0.5u l=0.13u
XS2N CMC PH1 CRBN VSS sg13_lv_nmos w=0.5u l=0.13u
XS3P VCM PH2 CRAP VSS sg13_lv_nmos w=0.5u l=0.13u
XS3PB VCM PH2B CRAP VDD sg13_lv_pmos w=1u l=0.13u
XS3N VCM PH2 CRAN VSS sg13_lv_nmos w=0.5u l=0.13u
XS3NB VCM PH2B CRAN VDD sg13_lv_pmos w=1u l=0.13u
XS4P NB PH2 CRBP VSS sg13_lv_nmos w=0.5u l=0.13u
XS4N NB PH2 CRBN VSS sg13_lv_nmos w=0.5u l=0.13u

* CMC has no other DC path. This off device starts it near NB and leaks far less than the refresh supplies.
XMLK CMC VSS NB VSS sg13_lv_nmos w=0.15u l=10u

* CMFB PRESET
* RST holds CMC at NB while the integrator ties the outputs to VCM, so both Cs hold VCM - V(NB).
* Cr needs no switch of its own, because PH2 connects its plates to VCM and NB and PH1 to the held
* outputs and CMC, whether the clock runs or not.
XRCM CMC RST NB VSS sg13_lv_nmos w=0.5u l=0.13u           ; small for low injection into CMC

* POWER-DOWN
* With IBIAS at VSS the long NMOS mirrors still leak about 25 nA a square at ff_hot. VBP is pulled
* to VDD so the PMOS mirrors copy none of it, and short switches under the cascodes open the two
* diode legs, because a 0.13 um device leaks far less than the mirrors. The switches sit where
* their gates see about 0.85 V of drive, and their few mV of drop fall on the 6.5 um devices' drains.
XPDVBP VBP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPDB1 N1C PDB N1 VSS sg13_lv_nmos w=1u l=0.13u
XPDB3 N3C PDB N3 VSS sg13_lv_nmos w=1u l=0.13u

* The cascodes' gates are grounded, but the fold nodes settle near VSS as well. With the outputs at
* VCM the cascodes and sinks would carry about 190 nA a side at ff_hot, so the integrator holds the
* outputs at VSS in power-down.
XPDGP GP PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPDGN GN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends ota
