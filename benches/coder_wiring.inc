* CODER WITH ITS WIRING
* The bare top of spice/dm_coder.spice with the co-simulation model of its logic and the estimated
* loads of the lines that join its blocks and pins. The blocks' own wiring comes from their
* extracted netlists.
.include $ROOT/spice/dm_ctrl_cosim.inc

.subckt dm_coder_wired VDD VSS CLK RST_N PD INP INN VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP TEST_EN
+ TEST_BIT BIT OVL
XANA VDD VSS CLK RST_N PD INP INN VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP TEST_EN TEST_BIT BIT
+ OVL GCLK CMP PH2 SEL_M2 INT_RST PH1 PH1B PH1E PH2B PH2E PHC PDB dm_analog
XLOG VDD VSS GCLK RST_N PD CMP PH2 TEST_EN TEST_BIT BIT SEL_M2 INT_RST OVL dm_logic
XWIRE VSS PH1 PH1B PH2 PH2B PH1E PH2E PHC CMP SEL_M2 INT_RST CLK RST_N TEST_EN TEST_BIT INP INN BIT
+ VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP PD OVL GCLK PDB dm_coder_wiring
.ends dm_coder_wired

* WIRE LOADS
* In a subcircuit of their own, so that the open-loop top and the power-down bench carry the
* same loads.
.subckt dm_coder_wiring VSS PH1 PH1B PH2 PH2B PH1E PH2E PHC CMP SEL_M2 INT_RST CLK RST_N TEST_EN
+ TEST_BIT INP INN BIT VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP PD OVL GCLK PDB

* phase lines run from the generator across the core to the comparator
XWP1 PH1 VSS cparasitic c=40f
XWP1B PH1B VSS cparasitic c=40f
XWP2 PH2 VSS cparasitic c=40f
XWP2B PH2B VSS cparasitic c=40f
XWP1E PH1E VSS cparasitic c=30f
XWP2E PH2E VSS cparasitic c=30f
XWPC PHC VSS cparasitic c=20f
XWCM CMP VSS cparasitic c=20f
XWSL SEL_M2 VSS cparasitic c=30f
XWRS INT_RST VSS cparasitic c=30f
XWGC GCLK VSS cparasitic c=30f
XWPB PDB VSS cparasitic c=20f

* pins to their pads
XWCK CLK VSS cparasitic c=20f
XWRN RST_N VSS cparasitic c=20f
XWPD PD VSS cparasitic c=20f
XWTE TEST_EN VSS cparasitic c=20f
XWTB TEST_BIT VSS cparasitic c=20f
XWIP INP VSS cparasitic c=20f
XWIN INN VSS cparasitic c=20f
XWBT BIT VSS cparasitic c=20f
XWOV OVL VSS cparasitic c=20f
XWRP VREFP VSS cparasitic c=20f
XWRF VREFN VSS cparasitic c=20f
XWVC VCM VSS cparasitic c=20f
XWVI VCMI VSS cparasitic c=20f
XWBO IBIAS_OTA VSS cparasitic c=20f
XWBC IBIAS_CMP VSS cparasitic c=20f
.ends dm_coder_wiring
