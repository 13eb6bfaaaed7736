* ------------------------------------------------------------------------------
* stage1.spice      calibrated 2.5-bit first pipeline stage, top
* ------------------------------------------------------------------------------

.include amp.spice
.include mdac.spice
.include comparator.spice
.include ladder.spice
.include dac_logic.spice
.include clkgen.spice

.subckt stage1 VINP VINN VREFP VREFN VCM IBIAS CLK PD
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FORCE FCODE5 FCODE4 FCODE3 FCODE2 FCODE1 FCODE0
+ T5 T4 T3 T2 T1 T0 VOUTP VOUTN VDD VSS

* clock phases
XCLK CLK PD PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B LATCH VDD VSS clkgen

* sub-ADC
XLAD VREFP VREFN VCM TAP5P TAP4P TAP3P TAP2P TAP1P TAP0P TAP5N TAP4N TAP3N TAP2N TAP1N TAP0N PD VDD VSS ladder
XC5 VINP VINN TAP5P TAP5N VCM LATCH PHI1 PHI1B PHI1E PHI1EB T5 T5B VDD VSS comparator
XC4 VINP VINN TAP4P TAP4N VCM LATCH PHI1 PHI1B PHI1E PHI1EB T4 T4B VDD VSS comparator
XC3 VINP VINN TAP3P TAP3N VCM LATCH PHI1 PHI1B PHI1E PHI1EB T3 T3B VDD VSS comparator
XC2 VINP VINN TAP2P TAP2N VCM LATCH PHI1 PHI1B PHI1E PHI1EB T2 T2B VDD VSS comparator
XC1 VINP VINN TAP1P TAP1N VCM LATCH PHI1 PHI1B PHI1E PHI1EB T1 T1B VDD VSS comparator
XC0 VINP VINN TAP0P TAP0N VCM LATCH PHI1 PHI1B PHI1E PHI1EB T0 T0B VDD VSS comparator

* force mux, control latches, switch codes
XLOG T5 T4 T3 T2 T1 T0 FORCE FCODE5 FCODE4 FCODE3 FCODE2 FCODE1 FCODE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PHI1 PHI2
+ DACP2 DACP1 DACP0 DACN2 DACN1 DACN0 TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 VDD VSS dac_logic

* MDAC and residue amplifier
XMDAC VINP VINN VREFP VREFN VCM VCMI SUMP SUMN VOUTP VOUTN
+ DACP2 DACP1 DACP0 DACN2 DACN1 DACN0 TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDD VSS mdac
XAMP SUMN SUMP VOUTP VOUTN VCM IBIAS VCMI PHI1 PHI1B PHI2 PHI2B CMFB CMFB PD VDD VSS amp
.ends stage1
