ppf im3, two wanted-sequence tones at 9.5 and 10.5 MHz
.include $ROOT/cells/ppf.spice
.param vcm=0.6 amp=50m f1=9.5meg f2=10.5meg

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* MIXER, 1 KOHM DIFFERENTIAL, TWO TONES A LEG
vip1 sip xip dc {vcm} sin({vcm} {amp/2} {f1} 0 0 90)
vip2 xip 0 dc 0 sin(0 {amp/2} {f2} 0 0 90)
vin1 sin xin dc {vcm} sin({vcm} {amp/2} {f1} 0 0 270)
vin2 xin 0 dc 0 sin(0 {amp/2} {f2} 0 0 270)
vqp1 sqp xqp dc {vcm} sin({vcm} {amp/2} {f1} 0 0 0)
vqp2 xqp 0 dc 0 sin(0 {amp/2} {f2} 0 0 0)
vqn1 sqn xqn dc {vcm} sin({vcm} {amp/2} {f1} 0 0 180)
vqn2 xqn 0 dc 0 sin(0 {amp/2} {f2} 0 0 180)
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
save out_ip out_in out_qp out_qn vdd
tran 0.5n 5u 0 1n
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata im3.dat out_i out_q

* output swing at the two-tone peak, for the room left under vdd and above vss
meas tran top_ip max v(out_ip) from=3u to=5u
meas tran top_in max v(out_in) from=3u to=5u
meas tran bottom_ip min v(out_ip) from=3u to=5u
meas tran bottom_in min v(out_in) from=3u to=5u
meas tran supply avg v(vdd) from=3u to=5u
let out_high_mv = 1e3*(top_ip + top_in + abs(top_ip - top_in))/2
let out_low_mv = 1e3*(bottom_ip + bottom_in - abs(bottom_ip - bottom_in))/2
let room_top_mv = 1e3*supply - out_high_mv
echo "out_high_mv = $&out_high_mv"
echo "out_low_mv = $&out_low_mv"
echo "room_top_mv = $&room_top_mv"
.endc
.end
