.include dm_ctrl_cosim.inc

.subckt dm_coder VDD VSS CLK RST_N PD INP INN VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP TEST_EN
+ TEST_BIT BIT OVL

XANA VDD VSS CLK RST_N PD INP INN VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP TEST_EN TEST_BIT BIT
+ OVL GCLK CMP PH2 SEL_M2 INT_RST dm_analog
XLOG VDD VSS GCLK RST_N PD CMP PH2 TEST_EN TEST_BIT BIT SEL_M2 INT_RST OVL dm_logic
.ends dm_coder

* ANALOG PART
* Everything but the logic, so that a bench can attach the logic's gate netlist in place of its
* co-simulated RTL.
.subckt dm_analog VDD VSS CLK RST_N PD INP INN VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP TEST_EN
+ TEST_BIT BIT OVL GCLK CMP PH2 SEL_M2 INT_RST

XCLK VDD VSS CLK PD GCLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC clockgen
XINT VDD VSS OUTP OUTN VREFP VREFN VCM VCMI IBIAS_OTA PH1 PH1B PH1E PH2 PH2B PH2E SEL_M2 INT_RST
+ PD PDB integrator
XCMP VDD VSS INP INN OUTP OUTN VCMI IBIAS_CMP PH1 PH1B PH2 PH2B PH2E PHC CMP PDB comparator

XPWR VDD VSS PD PDB IBIAS_OTA IBIAS_CMP dm_powerdown

XWIRE VSS PH1 PH1B PH2 PH2B PH1E PH2E PHC CMP SEL_M2 INT_RST CLK RST_N TEST_EN TEST_BIT INP INN BIT
+ VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP PD OVL GCLK PDB dm_coder_wiring
.ends dm_analog

* POWER-DOWN
* The bias generator is off in power-down, and these switches hold both bias pins at VSS so that
* no mirror copies its leakage. A subcircuit of its own, so that the benches' open-loop top
* carries the same switches.
.subckt dm_powerdown VDD VSS PD PDB IBIAS_OTA IBIAS_CMP
XPDI PDB PD VDD VSS sg13g2_inv_1
XPDO IBIAS_OTA PD VSS VSS sg13_lv_nmos w=1u l=0.13u      $ sinks the off generator's leakage
XPDC IBIAS_CMP PD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends dm_powerdown

* WIRING
* Estimated wire loads of the top, in a subcircuit of their own so that the benches' open-loop top
* carries the same loads.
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
