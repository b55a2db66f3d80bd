.include ppf_stage.spice

.subckt ppf_stage1 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in
X0 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in ppf_stage
+ rs=6.3k     ; 2/gm + rs = 8.6k keeps 100 mV peak under 25 % of the tail, IM3 margin for the larger split branch
+ cs=4.37p    ; null at 3.65 MHz at tt with 0.78 pF of gate on the split node, four 1.09 pF units a half, placed by make poles
+ rl=4.33k    ; LP gain near 1 with rs and the larger split copies
+ icm=20u
+ cc=4p       ; CM phase margin with the high-impedance output CM node
.ends ppf_stage1
