* frontend
vpdsig vpd pdsig 0
isig pdsig sig dc 5e-05
.end
