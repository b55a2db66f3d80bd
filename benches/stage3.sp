ppf stage3, stage 3 alone behind stage 2, wanted and image sequence
.include $ROOT/cells/ppf_bias.spice
.include $ROOT/cells/ppf_stage2.spice
.param vcm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
XB vdd 0 ib2 ib3 spare trim0 trim1 trim2 trim3 trim4 mode ppf_bias
XMSPARE spare spare 0 0 sg13_lv_nmos w=5u l=2u ng=4

* POLE TRIM CODE, STATIC
.include $ROOT/benches/trim_code.inc

* MIXER, 1 KOHM DIFFERENTIAL
* Q lags I for the wanted sequence; the image run turns vqp and vqn round.
vip sip 0 dc {vcm} ac 0.5 0
vin sin 0 dc {vcm} ac 0.5 180
vqp sqp 0 dc {vcm} ac 0.5 -90
vqn sqn 0 dc {vcm} ac 0.5 90
rip sip in_ip 500
rin sin in_in 500
rqp sqp in_qp 500
rqn sqn in_qn 500

* STAGE 2 DRIVES STAGE 3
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
ac dec 200 5meg 30meg
let in_i = v(b_ip) - v(b_in)
let in_q = v(b_qp) - v(b_qn)
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata stage3_wanted.dat in_i in_q out_i out_q
alter vqp acphase = 90
alter vqn acphase = -90
ac dec 200 5meg 30meg
let in_i = v(b_ip) - v(b_in)
let in_q = v(b_qp) - v(b_qn)
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata stage3_image.dat in_i in_q out_i out_q
.endc
.end
