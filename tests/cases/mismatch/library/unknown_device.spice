.subckt unknown_device a b
XM1 a b b b sg13_lv_nmos w=2u l=1u
XQ1 a b b npn13g2 Nx=1
.ends unknown_device
