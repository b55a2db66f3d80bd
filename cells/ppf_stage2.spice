.include ppf_stage.spice

.subckt ppf_stage2 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in
* 2/gm + rs = 10.4k for 130 mV peak at 25 % of the tail; LP gain 1
* pole 6.89 MHz
X0 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in ppf_stage
+ it=50u ratio=1 split=0.2 rs=8k cs=2.04p rl=5.2k icm=20u cc=4p
.ends ppf_stage2
