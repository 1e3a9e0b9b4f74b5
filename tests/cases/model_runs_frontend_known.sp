* frontend
vdd vdd 0 1.8
vpd vpd 0 1.8
vpdsig vpd pdsig 0
isig pdsig sig pulse(0 5e-05 4.975000e-09 5.000e-11 5.000e-11 2.995000e-08 100n)
csig vpd sig 100f
iref vpd ref dc 5e-05
.end
