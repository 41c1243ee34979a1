.include parcel_array.spice

.subckt integrator VDD VSS OUTP OUTN VREFP VREFN VCM VCMI IBIAS PH1 PH1B PH1E PH2 PH2B PH2E SEL_M2
+ INT_RST PD PDB

* OTA AND INTEGRATING CAPACITORS
XOTA VDD VSS VGP VGN OUTP OUTN VCM IBIAS PH1 PH1B PH2 PH2B RSTD FOLDP FOLDN CMC TAIL PD PDB
+ ota

* C_I = 12.25 Cu / 2 mV a side, with each parcel unit's 0.37 fF of extracted plate-to-plate
* wiring in Cu: seven 75 um squares and one 42.4 um trim, 61.9 pF
* top plates on the virtual grounds so the bottom-plate parasitic loads the output
XCIP1 VGP OUTN cap_cmim w=75u l=75u
XCIP2 VGP OUTN cap_cmim w=75u l=75u
XCIP3 VGP OUTN cap_cmim w=75u l=75u
XCIP4 VGP OUTN cap_cmim w=75u l=75u
XCIP5 VGP OUTN cap_cmim w=75u l=75u
XCIP6 VGP OUTN cap_cmim w=75u l=75u
XCIP7 VGP OUTN cap_cmim w=75u l=75u
XCIP8 VGP OUTN cap_cmim w=42.4u l=42.4u
XCIN1 VGN OUTP cap_cmim w=75u l=75u
XCIN2 VGN OUTP cap_cmim w=75u l=75u
XCIN3 VGN OUTP cap_cmim w=75u l=75u
XCIN4 VGN OUTP cap_cmim w=75u l=75u
XCIN5 VGN OUTP cap_cmim w=75u l=75u
XCIN6 VGN OUTP cap_cmim w=75u l=75u
XCIN7 VGN OUTP cap_cmim w=75u l=75u
XCIN8 VGN OUTP cap_cmim w=42.4u l=42.4u

* PARCELS
XPAR P1TP P1BP P1TN P1BN M2TP M2BP M2TN M2BN VSS parcel_array

* MINUS TWO PARCEL GATING
* Both switch sets of the -2 parcel close only on a one bit, so a zero bit moves no charge and adds
* neither kT/C nor OTA offset through it.
XGM1 PH2MB PH2 SEL_M2 VDD VSS sg13g2_nand2_1
XGM2 PH2M PH2MB VDD VSS sg13g2_inv_2
XGM3 PH2EMB PH2E SEL_M2 VDD VSS sg13g2_nand2_1
XGM4 PH2EM PH2EMB VDD VSS sg13g2_inv_1

* TOP-PLATE SWITCHES
* NMOS only, because the top plates sit at VCMI = 0.30 V
XSTP1 P1TP PH1E VCMI VSS sg13_lv_nmos w=1u l=0.13u
XSTN1 P1TN PH1E VCMI VSS sg13_lv_nmos w=1u l=0.13u
XSTP2 P1TP PH2E VGP VSS sg13_lv_nmos w=1u l=0.13u
XSTN2 P1TN PH2E VGN VSS sg13_lv_nmos w=1u l=0.13u
XSMP1 M2TP PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u
XSMN1 M2TN PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u
XSMP2 M2TP PH2EM VGP VSS sg13_lv_nmos w=2u l=0.13u
XSMN2 M2TN PH2EM VGN VSS sg13_lv_nmos w=2u l=0.13u

* BOTTOM-PLATE SWITCHES
* transmission gates, because VREFP and VREFN sit 0.125 V either side of mid-supply
* plus one parcel: P side VREFN in PH1, VREFP in PH2; N side the other way
XBP1N P1BP PH1 VREFN VSS sg13_lv_nmos w=1u l=0.13u
XBP1P P1BP PH1B VREFN VDD sg13_lv_pmos w=2u l=0.13u
XBP2N P1BP PH2 VREFP VSS sg13_lv_nmos w=1u l=0.13u
XBP2P P1BP PH2B VREFP VDD sg13_lv_pmos w=2u l=0.13u
XBN1N P1BN PH1 VREFP VSS sg13_lv_nmos w=1u l=0.13u
XBN1P P1BN PH1B VREFP VDD sg13_lv_pmos w=2u l=0.13u
XBN2N P1BN PH2 VREFN VSS sg13_lv_nmos w=1u l=0.13u
XBN2P P1BN PH2B VREFN VDD sg13_lv_pmos w=2u l=0.13u

* minus two parcel: P side VREFP in PH1, VREFN in PH2 on a one bit; N side the other way
XBM1N M2BP PH1 VREFP VSS sg13_lv_nmos w=2u l=0.13u
XBM1P M2BP PH1B VREFP VDD sg13_lv_pmos w=4u l=0.13u
XBM2N M2BP PH2M VREFN VSS sg13_lv_nmos w=2u l=0.13u
XBM2P M2BP PH2MB VREFN VDD sg13_lv_pmos w=4u l=0.13u
XBM3N M2BN PH1 VREFN VSS sg13_lv_nmos w=2u l=0.13u
XBM3P M2BN PH1B VREFN VDD sg13_lv_pmos w=4u l=0.13u
XBM4N M2BN PH2M VREFP VSS sg13_lv_nmos w=2u l=0.13u
XBM4P M2BN PH2MB VREFP VDD sg13_lv_pmos w=4u l=0.13u

* RESET
* INT_RST ties the virtual grounds to VCMI itself. The outputs' ties to VCM, their short and the
* CMFB preset in the OTA follow through two delay cells (about 1 ns at tt), so the VCMI switches are
* open before the outputs are released and each C_I leaves reset holding VCM - VCMI.
XRV1 VGP INT_RST VCMI VSS sg13_lv_nmos w=2u l=0.13u       ; carries each reset clock's parcel charge
XRV2 VGN INT_RST VCMI VSS sg13_lv_nmos w=2u l=0.13u
XRD1 RSTM INT_RST VDD VSS sg13g2_dlygate4sd3_1             ; about 0.5 ns each at tt
XRD2 RSTD RSTM VDD VSS sg13g2_dlygate4sd3_1
XRD3 RSTDB RSTD VDD VSS sg13g2_inv_2                        ; drives 80 um of PMOS gate
XRON OUTP RSTD OUTN VSS sg13_lv_nmos w=2u l=0.13u
XROP OUTP RSTDB OUTN VDD sg13_lv_pmos w=4u l=0.13u

* VCM TIES
* PD opens the ties in power-down, because with the outputs at VCM the OTA's NMOS cascodes and sinks
* leak about 390 nA at ff_hot. In a normal reset the ties open 0.9 to 1.0 ns after INT_RST at tt,
* well after the VCMI switches. The nand2b takes PD on its inverted input, because the nand2_2's pins
* sit too close together for the layout's Via1 pads.
XRT1 TIEB PD RSTD VDD VSS sg13g2_nand2b_2                   ; drives 80 um of PMOS gate
XRT2 TIE TIEB VDD VSS sg13g2_inv_2

* The OTA's sinks, held at V(NB), do not exactly balance its loads, and its output current flows
* through these ties. At ss_cold a mid-supply gate weakly conducts, so they are wide enough to keep
* the outputs within 1 mV of VCM there.
XRPN OUTP TIE VCM VSS sg13_lv_nmos w=20u l=0.13u ng=2
XRPP OUTP TIEB VCM VDD sg13_lv_pmos w=40u l=0.13u ng=4
XRNN OUTN TIE VCM VSS sg13_lv_nmos w=20u l=0.13u ng=2
XRNP OUTN TIEB VCM VDD sg13_lv_pmos w=40u l=0.13u ng=4

* POWER-DOWN
* The outputs are held at VSS while the ties are open. Off, each pull-down leaks about 0.5 nA at
* ff_hot. The open NMOS ties still pass about 45 nA each from VCM there.
XPDOP OUTP PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPDON OUTN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends integrator
