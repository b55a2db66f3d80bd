ppf trim null, stage 2 driven on I, loaded by stage 3
.include $ROOT/cells/ppf_bias.spice
.include $ROOT/cells/ppf_stage2.spice
.include $ROOT/cells/ppf_stage3.spice
.param vcm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
XB vdd 0 spare ib2 ib3 trim0 trim1 trim2 trim3 trim4 mode ppf_bias
XMSPARE spare spare 0 0 sg13_lv_nmos w=5u l=2u ng=4

* POLE TRIM CODE, STATIC
.include $ROOT/benches/trim_code.inc

* MIXER, 1 KOHM DIFFERENTIAL, I ONLY
vip sip 0 dc {vcm} ac 0.5 0
vin sin 0 dc {vcm} ac 0.5 180
vqp sqp 0 dc {vcm}
vqn sqn 0 dc {vcm}
rip sip in_ip 500
rin sin in_in 500
rqp sqp in_qp 500
rqn sqn in_qn 500

* STAGE 2, LOADED BY STAGE 3 AND THE 2 PF LOAD
X2 vdd 0 in_ip in_in in_qp in_qn b_ip b_in b_qp b_qn vcm ib2 cs2 cs2 ppf_stage2
XW1 b_ip 0 cparasitic c=20f
XW2 b_in 0 cparasitic c=20f
XW3 b_qp 0 cparasitic c=20f
XW4 b_qn 0 cparasitic c=20f
X3 vdd 0 b_ip b_in b_qp b_qn out_ip out_in out_qp out_qn vcm ib3 cs3 cs3 ppf_stage3
cli out_ip out_in 2p
clq out_qp out_qn 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 100 100k 300meg
let in_i = v(in_ip) - v(in_in)
let out_i = v(b_ip) - v(b_in)
let out_q = v(b_qp) - v(b_qn)
wrdata stage2_ac.dat in_i out_i out_q
.endc
.end
