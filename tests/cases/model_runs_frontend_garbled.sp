* frontend
vpdsig vpd pdsig 0
isig pdsig sig pulse(0 5e-05 4.975000e-09 5.000e-11 fifty 2.995000e-08 100n)
.end
