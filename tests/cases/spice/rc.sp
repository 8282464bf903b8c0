rc step for the session tests
.include rc_setup.spice
vstep in 0 pwl(0 0 1n {level})
rseries in out 1k
cload out 0 1p
.end
