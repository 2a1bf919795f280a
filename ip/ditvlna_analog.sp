* ditvlna analog top
.subckt ditvlna_analog INP INN OUTP OUTN VCC1 VCC2 VDD VSS IREF CLKC DEC
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF

* RF section
xrf INP INN OUTP OUTN VCC1 VCC2 VB VQM VSET SREP PG
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VDD VSS ditvlna_rf

* IREF mirror, sense resistors and comparator
xreference IREF SREF PG REGULATOR_BIAS COMPARATOR_BIAS VDD VSS reference
xsense SREF SREP VDD VSS sense
xcomparator SREP SREF CLKC DEC COMPARATOR_BIAS VDD VSS comparator

* VB loop
xregulator VQM VSET VB REGULATOR_BIAS VDD VSS vb_regulator
.ends ditvlna_analog
