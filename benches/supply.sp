ppf supply rejection, 1 V AC on vdd
.include $ROOT/cells/ppf.spice
.param vcm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 dc {vdd} ac 1
vcm vcm 0 {vcm}

* MIXER, 1 KOHM DIFFERENTIAL, AT ITS DC ONLY
vip sip 0 dc {vcm}
vin sin 0 dc {vcm}
vqp sqp 0 dc {vcm}
vqn sqn 0 dc {vcm}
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
ac lin 8 1meg 8meg
let supply = v(vdd)
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata supply.dat supply out_i out_q
.endc
.end
