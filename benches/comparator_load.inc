* COMPARATOR AS THE INTEGRATOR SEES IT
* The comparator's subtractor with the preamplifier's input pair as gate load, for the open-loop
* decks, where TEST_EN replaces the decision and the strobe would only add time points. Device
* sizes must follow spice/comparator.spice, which tests/test_benches.py checks. The pair's drains,
* source and body sit at VDD, so each gate sees its full channel as load. The bias pin keeps its
* diode, so the bench's current source has its real load.
.subckt comparator_load VDD VSS INP INN FBP FBN VCMI IBIAS PH1 PH1B PH2 PH2B PH2E

XCSP topp botp cap_cmim w=40u l=40u
XCSN topn botn cap_cmim w=40u l=40u

XTINP botp PH2 INP VSS sg13_lv_nmos w=1u l=0.13u
XTIPP botp PH2B INP VDD sg13_lv_pmos w=2u l=0.13u
XTINN botn PH2 INN VSS sg13_lv_nmos w=1u l=0.13u
XTIPN botn PH2B INN VDD sg13_lv_pmos w=2u l=0.13u

XTFNP botp PH1 FBP VSS sg13_lv_nmos w=1u l=0.13u
XTFPP botp PH1B FBP VDD sg13_lv_pmos w=2u l=0.13u
XTFNN botn PH1 FBN VSS sg13_lv_nmos w=1u l=0.13u
XTFPN botn PH1B FBN VDD sg13_lv_pmos w=2u l=0.13u

XRSP topp PH2E VCMI VSS sg13_lv_nmos w=0.6u l=0.13u
XRSN topn PH2E VCMI VSS sg13_lv_nmos w=0.6u l=0.13u

XWTP topp VSS cparasitic c=5f
XWTN topn VSS cparasitic c=5f
XWBP botp VSS cparasitic c=5f
XWBN botn VSS cparasitic c=5f

XPIP VDD topp VDD VDD sg13_lv_pmos w=32u l=1u ng=8
XPIN VDD topn VDD VDD sg13_lv_pmos w=32u l=1u ng=8

XNB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u

.ends comparator_load
