ppf power, supply current after settling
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
* Each bit follows the supply, as the register's outputs do.
.include $ROOT/benches/trim_code.inc

* FILTER AND LOAD
X1 vdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm trim0 trim1 trim2 trim3 trim4 mode ppf
cli out_ip out_in 2p
clq out_qp out_qn 2p

.control
set num_threads=1
save vdd i(vdd)
tran 1n 2u 0 5n
meas tran idd_avg avg i(vdd) from=1u to=2u
meas tran vdd_avg avg v(vdd) from=1u to=2u
let power_mw = -idd_avg*vdd_avg*1e3
let idd_ma = -idd_avg*1e3
echo "power_mw = $&power_mw"
echo "idd_ma = $&idd_ma"
.endc
.end
