.subckt top a b
X1 a b b b sg13_lv_nmos w=1u l=1u
