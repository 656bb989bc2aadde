* bhmix schematic
.subckt bhmix VDD VSS LO RFP RFN OUTP OUTN
R0 OUTP OUTN 20k
.ends
