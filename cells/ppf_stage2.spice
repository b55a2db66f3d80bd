.include ppf_stage.spice

.subckt ppf_stage2 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in
X0 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in ppf_stage
+ rs=8.8k     ; 2/gm + rs = 11.2k keeps 130 mV peak under 25 % of the tail, IM3 margin for the larger split branch
+ cs=1.87p    ; null at 6.99 MHz at tt with 0.78 pF of gate on the split node, four 0.47 pF units a half
+ rl=5.64k    ; LP gain near 1 with rs and the larger split copies
+ icm=20u
+ cc=4.2p     ; CM phase margin with the high-impedance output CM node and the larger rl
.ends ppf_stage2
