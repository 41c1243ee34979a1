* OPEN-LOOP CODER
* The coder as the open-loop decks need it: TEST_EN replaces the comparator's decision, so the
* comparator gives way to its load on the integrator and the input, and CMP is tied low by a kit
* cell. The clock generator, logic, integrator, power-down switches and wiring are the coder's own.
.include $ROOT/benches/comparator_load.inc

.subckt dm_coder_open VDD VSS CLK RST_N PD INP INN VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP TEST_EN
+ TEST_BIT BIT OVL

XCLK VDD VSS CLK PD GCLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC clockgen
XLOG VDD VSS GCLK RST_N PD CMP PH2 TEST_EN TEST_BIT BIT SEL_M2 INT_RST OVL dm_logic
XINT VDD VSS OUTP OUTN VREFP VREFN VCM VCMI IBIAS_OTA PH1 PH1B PH1E PH2 PH2B PH2E SEL_M2 INT_RST
+ PD PDB integrator
XCMP VDD VSS INP INN OUTP OUTN VCMI IBIAS_CMP PH1 PH1B PH2 PH2B PH2E comparator_load
XTIE CMP VDD VSS sg13g2_tielo
XPWR VDD VSS PD PDB IBIAS_OTA IBIAS_CMP dm_powerdown
XWIRE VSS PH1 PH1B PH2 PH2B PH1E PH2E PHC CMP SEL_M2 INT_RST CLK RST_N TEST_EN TEST_BIT INP INN BIT
+ VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP PD OVL GCLK PDB dm_coder_wiring

.ends dm_coder_open
