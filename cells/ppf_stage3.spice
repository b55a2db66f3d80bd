.include ppf_stage.spice

.subckt ppf_stage3 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in
X0 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in ppf_stage
+ it=100u     ; drives the 2 pF differential load
+ ratio=1.8   ; LP gain near 1 with the low rl
+ split=0.2   ; two 10 uA split diode units
+ rs=6k       ; 2/gm + rs = 7.2k keeps 180 mV peak at 25 % of the tail
+ cs=1.64p    ; null at 13.55 MHz with the split node's own capacitance
+ rl=2k       ; output pole near 20 MHz against 4 pF a side
+ icm=40u     ; CMFB share wide enough for the larger fixed sources
+ cc=6p       ; CM phase margin with the larger output CM gm
.ends ppf_stage3
