* The bare top, which the macro's LVS compares. It carries no wire loads and no co-simulation
* model: the benches place it through the wrapper in benches/coder_wiring.inc, which adds both.
.subckt dm_coder VDD VSS CLK RST_N PD INP INN VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP TEST_EN
+ TEST_BIT BIT OVL

XANA VDD VSS CLK RST_N PD INP INN VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP TEST_EN TEST_BIT BIT
+ OVL GCLK CMP PH2 SEL_M2 INT_RST PH1 PH1B PH1E PH2B PH2E PHC PDB dm_analog
XLOG VDD VSS GCLK RST_N PD CMP PH2 TEST_EN TEST_BIT BIT SEL_M2 INT_RST OVL dm_logic
.ends dm_coder

* ANALOG PART
* Everything but the logic, so that a bench can attach the logic's gate netlist in place of its
* co-simulated RTL. The lines between the blocks are ports, so that the wrapper can load them.
.subckt dm_analog VDD VSS CLK RST_N PD INP INN VREFP VREFN VCM VCMI IBIAS_OTA IBIAS_CMP TEST_EN
+ TEST_BIT BIT OVL GCLK CMP PH2 SEL_M2 INT_RST PH1 PH1B PH1E PH2B PH2E PHC PDB

XCLK VDD VSS CLK PD GCLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC clockgen
XINT VDD VSS OUTP OUTN VREFP VREFN VCM VCMI IBIAS_OTA PH1 PH1B PH1E PH2 PH2B PH2E SEL_M2 INT_RST
+ PD PDB integrator
XCMP VDD VSS INP INN OUTP OUTN VCMI IBIAS_CMP PH1 PH1B PH2 PH2B PH2E PHC CMP PDB comparator

XPWR VDD VSS PD PDB IBIAS_OTA IBIAS_CMP dm_powerdown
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
