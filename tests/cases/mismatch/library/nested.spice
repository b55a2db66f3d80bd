.include nested_block.spice

.subckt nested vdd vss in out
X1 vdd vss in mid nested_block gain=2
X2 vdd vss mid out nested_block
.ends nested
