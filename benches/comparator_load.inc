* COMPARATOR AS THE INTEGRATOR SEES IT
* The comparator's subtractor with the preamplifier's input pair as gate load, for the open-loop
* decks, where TEST_EN replaces the decision and the strobe would only add time points. Device
* sizes must follow spice/comparator.spice, which tests/test_benches.py checks. The pair's drains,
* source and body sit at VDD, so each gate sees its full channel as load. The bias pin keeps its
* diode, so the bench's current source has its real load.
.subckt comparator_load VDD VSS INP INN FBP FBN VCMI IBIAS PH1 PH1B PH2 PH2B PH2E

XCSP1 topp botp cap_cmim w=70u l=70u
XCSP2 topp botp cap_cmim w=70u l=70u
XCSN1 topn botn cap_cmim w=70u l=70u
XCSN2 topn botn cap_cmim w=70u l=70u

XTINP botp PH2 INP VSS sg13_lv_nmos w=16u l=0.13u ng=8
XTIPP botp PH2B INP VDD sg13_lv_pmos w=32u l=0.13u ng=8
XTINN botn PH2 INN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XTIPN botn PH2B INN VDD sg13_lv_pmos w=32u l=0.13u ng=8

XTFNP botp PH1 FBP VSS sg13_lv_nmos w=16u l=0.13u ng=8
XTFPP botp PH1B FBP VDD sg13_lv_pmos w=32u l=0.13u ng=8
XTFNN botn PH1 FBN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XTFPN botn PH1B FBN VDD sg13_lv_pmos w=32u l=0.13u ng=8

XRSP topp PH2E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRSN topn PH2E VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=2

* plate wiring of the drawn comparator, rounded from its extraction
XWTP topp VSS cparasitic c=95f
XWTN topn VSS cparasitic c=95f
XWBP botp VSS cparasitic c=196f
XWBN botn VSS cparasitic c=196f
XWSP topp botp cparasitic c=10f
XWSN topn botn cparasitic c=10f

XPIP VDD topp VDD VDD sg13_lv_pmos w=96u l=1u ng=12
XPIN VDD topn VDD VDD sg13_lv_pmos w=96u l=1u ng=12

XNB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u

.ends comparator_load
