* deliberately garbled: no coefficients
.param nothing = 1
