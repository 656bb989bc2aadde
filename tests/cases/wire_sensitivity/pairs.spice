* two pair units of each side, the VB replica and a dummy, in the form of Magic's extracted netlist
.subckt bhmix VDD VSS LO RFP RFN OUTP OUTN
X1 OUTP loa ea VSS npn13g2 nx=1
X2 OUTN RFP ea VSS npn13g2 nx=1
X3 OUTN lob eb VSS npn13g2 nx=1
X4 OUTP RFN eb VSS npn13g2 nx=1
X5 OUTP loa ea VSS npn13g2 nx=1
X6 VDD vb er VSS npn13g2 nx=1
X7 VSS VSS VSS VSS npn13g2 nx=1
R1 ea VSS 100
.ends
