* a second definition of block is ignored, as ngspice ignores it
.include known.spice
.subckt block a b
X1 a b b b sg13_lv_nmos w=10u l=1u
.ends block
