.include ppf_stage.spice

.subckt ppf_stage2 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in
X0 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in ppf_stage
+ it=50u
+ ratio=1
+ split=0.4   ; two 10 uA split diode units, for matching
+ rs=8k       ; 2/gm + rs = 10.4k keeps 130 mV peak at 25 % of the tail
+ cs=4.25p    ; null at 6.89 MHz with the split node's own capacitance
+ rl=5.2k     ; LP gain near 1 with rs
+ icm=20u
+ cc=4p       ; CM phase margin with the high-impedance output CM node
.ends ppf_stage2
