* ideal linear time-varying test cell for tests/test_noise_engine.py, made by hand
* two tanh pairs of ideal controlled sources, noiseless, so the resistors are the only noise
* the transient's LO of 0.1 V peak is inside the pairs, and sin(time) is zero at every frozen point
.subckt bhmix VDD VSS LO RFP RFN OUTP OUTN
vvb vb VSS dc 0.5
rta loa vb 25
rtb lob vb 25
rfp RFP vb 2k
rfn RFN vb 2k
rlp VDD OUTP 500
rln VDD OUTN 500
bqa1 OUTP VSS i = 0.75e-3 * (1 + tanh((v(loa) + 0.1 * sin(7.5398223686e9 * time) - v(RFP)) / 0.05173))
bqa2 OUTN VSS i = 0.75e-3 * (1 - tanh((v(loa) + 0.1 * sin(7.5398223686e9 * time) - v(RFP)) / 0.05173))
bqb1 OUTN VSS i = 0.75e-3 * (1 + tanh((v(lob) + 0.1 * sin(7.5398223686e9 * time) - v(RFN)) / 0.05173))
bqb2 OUTP VSS i = 0.75e-3 * (1 - tanh((v(lob) + 0.1 * sin(7.5398223686e9 * time) - v(RFN)) / 0.05173))
.ends bhmix
