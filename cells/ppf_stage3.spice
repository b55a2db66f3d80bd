.include ppf_stage.spice

.subckt ppf_stage3 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in
* 2/gm + rs = 7.2k for 180 mV peak at 25 % of the tail; LP gain 1
* pole 13.55 MHz; rl against the 4 pF load a side puts the output pole near 20 MHz
X0 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in ppf_stage
+ it=100u ratio=1.8 split=0.2 rs=6k cs=1.64p rl=2k icm=40u cc=4p
.ends ppf_stage3
