wrdata format probe for the measure tests
* ngspice -b wrdata_probe.sp writes wrdata_probe.txt
va a 0 dc 0.5 sin(0.5 0.2 10meg 0 0 90)
vb b 0 dc 0 sin(0 0.05 50meg)
ra a 0 1k
rb b 0 1k
.control
tran 1.5625n 200n 0 0.05n
linearize
set wr_singlescale
set wr_vecnames
wrdata wrdata_probe.txt v(a) v(b)
.endc
.end
