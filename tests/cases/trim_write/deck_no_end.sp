title line of a test deck
.param code=27
v1 a 0 {code}
