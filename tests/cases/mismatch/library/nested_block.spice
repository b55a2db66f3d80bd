.subckt nested_block vdd vss in out gain=1
XM1 out in vss vss sg13_lv_nmos w={gain*2u} l=1u
.ends nested_block
