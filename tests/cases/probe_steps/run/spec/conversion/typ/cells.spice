* The cells of bench conversion
* bhmix, extracted by the project
.subckt bhmix VDD VSS LO RFP RFN OUTP OUTN
R0 OUTP OUTN 20k
C0 OUTP VSS 1f
.ends
