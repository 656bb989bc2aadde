bhmix conversion bench, cut down for the step probe's tests
.include cells.spice
xdut vdd 0 lo rfp rfn outp outn bhmix
.control
set wr_singlescale
set wr_vecnames
tran 1.220703125e-11 2.25e-07 0 2.44140625e-11
linearize
wrdata conversion.txt v(outp) v(outn) v(rfp) v(rfn) v(xdut.loa)
.endc
.end
