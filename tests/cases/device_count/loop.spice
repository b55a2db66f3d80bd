.subckt top a b
X1 a b top
.ends top
