ppf tran, wanted and image tones at 4 and 12 MHz
.include $ROOT/cells/ppf.spice
.param vcm=0.6 amp=50m fr=4meg qph=0 code=17

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* MIXER, 1 KOHM DIFFERENTIAL
* I is a cosine. Q is a sine (qph=0) for the wanted sequence and its negative (qph=180) for the image.
vip sip 0 dc {vcm} sin({vcm} {amp/2} {fr} 0 0 90)
vin sin 0 dc {vcm} sin({vcm} {amp/2} {fr} 0 0 270)
vqp sqp 0 dc {vcm} sin({vcm} {amp/2} {fr} 0 0 {qph})
vqn sqn 0 dc {vcm} sin({vcm} {amp/2} {fr} 0 0 {qph+180})
rip sip in_ip 500
rin sin in_in 500
rqp sqp in_qp 500
rqn sqn in_qn 500

* POLE TRIM CODE, STATIC
* Each bit follows the supply, as the register's outputs do.
.include $ROOT/benches/trim_code.inc

* FILTER AND LOAD
X1 vdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm trim0 trim1 trim2 trim3 trim4 ppf
cli out_ip out_in 2p
clq out_qp out_qn 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save out_ip out_in out_qp out_qn

tran 1n 3u 0 2n
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata tran_wanted_4.dat out_i out_q

alterparam qph=180
reset
tran 1n 3u 0 2n
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata tran_image_4.dat out_i out_q

alterparam fr=12meg
alterparam qph=0
reset
tran 1n 3u 0 2n
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata tran_wanted_12.dat out_i out_q

alterparam qph=180
reset
tran 1n 3u 0 2n
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata tran_image_12.dat out_i out_q
.endc
.end
