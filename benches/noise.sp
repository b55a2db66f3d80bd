ppf noise, input-referred over the band
.include $ROOT/cells/ppf.spice
.param vcm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* MIXER, 1 KOHM DIFFERENTIAL
* The source resistors are noiseless so that the figure holds the filter's own noise only.
vip sip 0 dc {vcm} ac 0.5 0
vin sin 0 dc {vcm} ac 0.5 180
vqp sqp 0 dc {vcm} ac 0.5 -90
vqn sqn 0 dc {vcm} ac 0.5 90
rip sip in_ip 500 noisy=0
rin sin in_in 500 noisy=0
rqp sqp in_qp 500 noisy=0
rqn sqn in_qn 500 noisy=0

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
* One summary a point makes ngspice keep each device's share (onoise_DEVICE) for the budget.
noise v(out_ip,out_in) vip lin 81 4meg 12meg 1
setplot noise1
let onoise = onoise_spectrum
wrdata noise.dat onoise
set filetype=ascii
write noise_devices.raw
ac lin 81 4meg 12meg
let in_i = v(in_ip) - v(in_in)
let out_i = v(out_ip) - v(out_in)
wrdata noise_gain.dat in_i out_i
.endc
.end
