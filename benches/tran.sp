ppf tran, wanted and image tones at 4 and 12 MHz in three runs
.include $ROOT/cells/ppf.spice
.param vcm=0.6 amp=50m
.param fw=12meg won=1 fi=4meg ion=1

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* MIXER, 1 KOHM DIFFERENTIAL
* I is a cosine on both tones. Q is a sine for the wanted tone (fw) and its negative for the image
* tone (fi); won=0 or ion=0 leaves a tone out.
vip1 sip xip dc {vcm} sin({vcm} {won*amp/2} {fw} 0 0 90)
vip2 xip 0 dc 0 sin(0 {ion*amp/2} {fi} 0 0 90)
vin1 sin xin dc {vcm} sin({vcm} {won*amp/2} {fw} 0 0 270)
vin2 xin 0 dc 0 sin(0 {ion*amp/2} {fi} 0 0 270)
vqp1 sqp xqp dc {vcm} sin({vcm} {won*amp/2} {fw} 0 0 0)
vqp2 xqp 0 dc 0 sin(0 {ion*amp/2} {fi} 0 0 180)
vqn1 sqn xqn dc {vcm} sin({vcm} {won*amp/2} {fw} 0 0 180)
vqn2 xqn 0 dc 0 sin(0 {ion*amp/2} {fi} 0 0 0)
rip sip in_ip 500
rin sin in_in 500
rqp sqp in_qp 500
rqn sqn in_qn 500

* POLE TRIM CODE, STATIC
* Each bit follows the supply, as the register's outputs do.
.include $ROOT/benches/trim_code.inc

* FILTER AND LOAD
X1 vdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm trim0 trim1 trim2 trim3 trim4 mode ppf
cli out_ip out_in 2p
clq out_qp out_qn 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save out_ip out_in out_qp out_qn

* The slowest pole (about 3 MHz at ss_cold) settles within the first microsecond, and the
* measurement reads the last one.
tran 1n 2u 0 2n
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata tran_mixed.dat out_i out_q

* wanted tone at 4 MHz alone
alterparam fw=4meg
alterparam ion=0
reset
tran 1n 2u 0 2n
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata tran_wanted_4.dat out_i out_q

* image tone at 12 MHz alone
alterparam won=0
alterparam fi=12meg
alterparam ion=1
reset
tran 1n 2u 0 2n
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata tran_image_12.dat out_i out_q
.endc
.end
