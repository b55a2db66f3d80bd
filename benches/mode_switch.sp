ppf mode switch, the high-rejection mode set and cleared under a wanted tone at 8 MHz
.include $ROOT/cells/ppf.spice
.param vcm=0.6 amp=50m fw=8meg
.param edge=2n set=1u clear=2u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* MIXER, 1 KOHM DIFFERENTIAL
* wanted sequence alone: I is a cosine, Q a sine
vip sip 0 dc {vcm} sin({vcm} {amp/2} {fw} 0 0 90)
vin sin 0 dc {vcm} sin({vcm} {amp/2} {fw} 0 0 270)
vqp sqp 0 dc {vcm} sin({vcm} {amp/2} {fw} 0 0 0)
vqn sqn 0 dc {vcm} sin({vcm} {amp/2} {fw} 0 0 180)
rip sip in_ip 500
rin sin in_in 500
rqp sqp in_qp 500
rqn sqn in_qn 500

* POLE TRIM CODE, STATIC
.include $ROOT/benches/trim_code.inc

* MODE LINE
* The include's static mode source drives its own node, which nothing here uses; the filter's mode
* port takes this line instead.
vmode mode_line 0 pwl(0 0 {set} 0 {set+edge} {vdd} {clear} {vdd} {clear+edge} 0)

* FILTER AND LOAD
X1 vdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm trim0 trim1 trim2 trim3 trim4 mode_line ppf
cli out_ip out_in 2p
clq out_qp out_qn 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save out_ip out_in out_qp out_qn mode_line

* Each step gets 1 us, about 18 time constants of the slowest pole at ss_cold, and the measurement
* takes the last 250 ns before the next step as the final value.
tran 1n 3u 0 2n
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
let out_cm = (v(out_ip) + v(out_in) + v(out_qp) + v(out_qn)) / 4
let mode = v(mode_line)
wrdata mode_switch.dat out_i out_q out_cm mode
.endc
.end
