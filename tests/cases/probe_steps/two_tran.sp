bhmix bench, cut down for the step probe's tests
xdut vdd 0 lo rfp rfn outp outn bhmix
.control
set wr_vecnames
tran 2.44140625e-11 2.25e-07
.tran 1n 10n
meas tran idd_avg avg i(vdd) from=5e-08 to=1.5e-07
wrdata conversion.txt v(outp) v(outn)
.endc
.end
