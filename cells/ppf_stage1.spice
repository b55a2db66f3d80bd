.include ppf_stage.spice

.subckt ppf_stage1 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in
* 2/gm + rs = 8k for 100 mV peak at 25 % of the tail; LP gain 1
* pole 3.50 MHz
X0 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in ppf_stage
+ it=50u ratio=1 split=0.2 rs=5.7k cs=4.19p rl=4k icm=20u cc=4p
.ends ppf_stage1
