.include ppf_stage.spice

.subckt ppf_stage1 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in
X0 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in ppf_stage
+ it=50u      ; first stage sets the noise floor
+ ratio=1
+ split=0.4   ; two 10 uA split diode units, for matching
+ rs=5.7k     ; 2/gm + rs = 8k keeps 100 mV peak at 25 % of the tail
+ cs=8.6p     ; null at 3.50 MHz with the split node's own capacitance
+ rl=4k       ; LP gain near 1 with rs
+ icm=20u
+ cc=4p       ; CM phase margin with the high-impedance output CM node
.ends ppf_stage1
