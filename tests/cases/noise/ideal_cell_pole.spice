* ideal cell of tests/test_noise_engine.py with a single pole at the pair inputs, made by hand
* each RF pin reaches its pair through a noiseless 1 mS stage into 33.6 fF, a pole at 4.737 GHz
* that passes 0.891 (-1.0 dB) at 2.41 GHz and 0.99999 at 10 MHz
.subckt bhmix VDD VSS LO RFP RFN OUTP OUTN
vvb vb VSS dc 0.5
rta loa vb 25
rtb lob vb 25
rfp RFP vb 2k
rfn RFN vb 2k
rlp VDD OUTP 500
rln VDD OUTN 500
bpa vb rpa i = 1e-3 * (v(RFP) - v(vb))
bla rpa vb i = 1e-3 * (v(rpa) - v(vb))
cpa rpa vb 33.6f
bpb vb rpb i = 1e-3 * (v(RFN) - v(vb))
blb rpb vb i = 1e-3 * (v(rpb) - v(vb))
cpb rpb vb 33.6f
bqa1 OUTP VSS i = 0.75e-3 * (1 + tanh((v(loa) + 0.1 * sin(7.5398223686e9 * time) - v(rpa)) / 0.05173))
bqa2 OUTN VSS i = 0.75e-3 * (1 - tanh((v(loa) + 0.1 * sin(7.5398223686e9 * time) - v(rpa)) / 0.05173))
bqb1 OUTN VSS i = 0.75e-3 * (1 + tanh((v(lob) + 0.1 * sin(7.5398223686e9 * time) - v(rpb)) / 0.05173))
bqb2 OUTP VSS i = 0.75e-3 * (1 - tanh((v(lob) + 0.1 * sin(7.5398223686e9 * time) - v(rpb)) / 0.05173))
.ends bhmix
