.include pierce_core.spice
.include vittoz_regulator.spice

.subckt xo_core XI XO EN IREF AGOOD VDD VSS
Xpierce XI XO VBP IREF VDD VSS pierce_core
Xregulator XI EN IREF AGOOD VBP VDD VSS vittoz_regulator
.ends
