.subckt top a b
X1 a b b b nokit_nmos w=1u l=1u
.ends top
