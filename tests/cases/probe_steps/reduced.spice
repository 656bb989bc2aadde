* reduced by irismixsizer reduce from extracted.spice of layout.txt (sha256 78304e165b043c5d8943334aad3dfce44d708a674f77958907655b639f9b0c3d): 1 of 2 parasitic resistors dropped
* bhmix, extracted by Magic
.subckt bhmix VDD VSS LO RFP RFN OUTP OUTN
R0 OUTP OUTN 20k
C0 OUTP VSS 1f
.ends
