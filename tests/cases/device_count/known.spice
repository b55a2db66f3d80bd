* two copies of a block with three MOS devices, one extracted finger list of four, passives
.subckt block a b
X1 a b b b sg13_lv_nmos w=10u l=1u ng=5
X2 a a b b sg13_lv_pmos w=2u l=1u
X3 a b b b sg13_lv_nmos w=2u l=1u
XR a b b rppd w=1u l=10u b=0
.ends block

.subckt drawn a b
X0 a b b b sg13_lv_nmos w=2u l=1u
X1 a b b b sg13_lv_nmos w=2u l=1u
X2 a b b b sg13_lv_nmos w=2u l=1u
X3 a b b b sg13_lv_nmos w=2u l=1u
XC a b cap_cmim w=10u l=10u
.ends drawn

.subckt top a b
XA a b block
XB a b block
XD a b drawn
XW a b cparasitic c=10f
.ends top
