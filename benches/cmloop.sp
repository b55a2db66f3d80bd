ppf cmloop, common-mode loop gain of each stage by Tian's method
.include $ROOT/cells/ppf.spice
.param vcm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* MIXER AT REST, 1 KOHM DIFFERENTIAL
vip sip 0 dc {vcm}
vin sin 0 dc {vcm}
vqp sqp 0 dc {vcm}
vqn sqn 0 dc {vcm}
rip sip in_ip 500
rin sin in_in 500
rqp sqp in_qp 500
rqn sqn in_qn 500

* POLE TRIM CODE, STATIC
.include $ROOT/benches/trim_code.inc

* FILTER AND LOAD, LOOPS OPEN AT THE CMFB INPUTS
X1 vdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm
+ ib1 ib2 ib3 ib1 ib2 ib3 cs1 cf1 cs2 cf2 cs3 cf3 trim0 trim1 trim2 trim3 trim4 mode ppf_core
cli out_ip out_in 2p
clq out_qp out_qn 2p

* TIAN PROBES
vt1 cf1 cs1 dc 0 ac 0
it1 0 cf1 dc 0 ac 0
vt2 cf2 cs2 dc 0 ac 0
it2 0 cf2 dc 0 ac 0
vt3 cf3 cs3 dc 0 ac 0
it3 0 cf3 dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

alter vt1 acmag = 1
ac dec 20 10k 3g
let vx = v(cf1)
let iv = i(vt1)
wrdata cmloop_s1_v.dat vx iv
alter vt1 acmag = 0
alter it1 acmag = 1
ac dec 20 10k 3g
let vx = v(cf1)
let iv = i(vt1)
wrdata cmloop_s1_i.dat vx iv
alter it1 acmag = 0

alter vt2 acmag = 1
ac dec 20 10k 3g
let vx = v(cf2)
let iv = i(vt2)
wrdata cmloop_s2_v.dat vx iv
alter vt2 acmag = 0
alter it2 acmag = 1
ac dec 20 10k 3g
let vx = v(cf2)
let iv = i(vt2)
wrdata cmloop_s2_i.dat vx iv
alter it2 acmag = 0

alter vt3 acmag = 1
ac dec 20 10k 3g
let vx = v(cf3)
let iv = i(vt3)
wrdata cmloop_s3_v.dat vx iv
alter vt3 acmag = 0
alter it3 acmag = 1
ac dec 20 10k 3g
let vx = v(cf3)
let iv = i(vt3)
wrdata cmloop_s3_i.dat vx iv
.endc
.end
