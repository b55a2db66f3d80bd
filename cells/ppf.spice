.subckt ppf_core vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm
+ ib1 ib2 ib3 ir1 ir2 ir3 cs1 cf1 cs2 cf2 cs3 cf3 trim0 trim1 trim2 trim3 trim4 mode

* BIAS
XB vdd vss ib1 ib2 ib3 trim0 trim1 trim2 trim3 trim4 mode ppf_bias

* STAGES
X1 vdd vss in_ip in_in in_qp in_qn a_ip a_in a_qp a_qn vcm ir1 cs1 cf1 ppf_stage1
X2 vdd vss a_ip a_in a_qp a_qn b_ip b_in b_qp b_qn vcm ir2 cs2 cf2 ppf_stage2
X3 vdd vss b_ip b_in b_qp b_qn out_ip out_in out_qp out_qn vcm ir3 cs3 cf3 ppf_stage3

* WIRE LOADS
* Estimates for a stage pitch of about 150 um in metal 2 to 4, before layout.
XW1 a_ip vss cparasitic c=20f
XW2 a_in vss cparasitic c=20f
XW3 a_qp vss cparasitic c=20f
XW4 a_qn vss cparasitic c=20f
XW5 b_ip vss cparasitic c=20f
XW6 b_in vss cparasitic c=20f
XW7 b_qp vss cparasitic c=20f
XW8 b_qn vss cparasitic c=20f
XW9 out_ip vss cparasitic c=30f
XW10 out_in vss cparasitic c=30f
XW11 out_qp vss cparasitic c=30f
XW12 out_qn vss cparasitic c=30f
XW13 ib1 vss cparasitic c=40f
XW14 ib2 vss cparasitic c=50f
XW15 ib3 vss cparasitic c=60f
XW16 vcm vss cparasitic c=60f
.ends ppf_core

.subckt ppf vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm
+ trim0 trim1 trim2 trim3 trim4 mode
XC vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm
+ ib1 ib2 ib3 ib1 ib2 ib3 cs1 cs1 cs2 cs2 cs3 cs3 trim0 trim1 trim2 trim3 trim4 mode ppf_core
.ends ppf
