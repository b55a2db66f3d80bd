ppf ac, wanted and image sequence
.include $ROOT/cells/ppf.spice
.param vcm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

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
ac dec 300 500k 60meg
let in_i = v(in_ip) - v(in_in)
let in_q = v(in_qp) - v(in_qn)
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata ac_wanted.dat in_i in_q out_i out_q
alter vqp acphase = 90
alter vqn acphase = -90
ac dec 300 500k 60meg
let in_i = v(in_ip) - v(in_in)
let in_q = v(in_qp) - v(in_qn)
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata ac_image.dat in_i in_q out_i out_q
.endc
.end
