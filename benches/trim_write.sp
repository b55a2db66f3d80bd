ppf trim write, mode and code written through ppf_trim after a reset release, then one tone run
.include $ROOT/cells/ppf.spice
.param vcm=0.6 amp=50m
.param fw=12meg won=1 fi=4meg ion=1
.param edge=3n release=100n select=110n half=50n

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

* SERIAL WRITE
* The reset is released with sclk idle, and cs_n falls 10 ns later. Six bits follow at 10 MHz, the
* mode bit first and then the code from its most significant bit, changed on the falling sclk edge
* and sampled on the rising one.
.param bit5={mode}
.param bit4={floor(code/16) - 2*floor(code/32)} bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}
.param bit_time={2*half} deselect={select + 13*half}
vrst rst_n 0 pwl(0 0 {release} 0 {release+edge} {vdd})
vcs cs_n 0 pwl(0 {vdd} {select} {vdd} {select+edge} 0 {deselect} 0 {deselect+edge} {vdd})
vsclk sclk 0 pulse(0 {vdd} {select+half} {edge} {edge} {half-edge} {bit_time} 6)
vsdi sdi 0 pwl(0 0 {select} 0 {select+edge} {bit5*vdd}
+ {select+bit_time} {bit5*vdd} {select+bit_time+edge} {bit4*vdd}
+ {select+2*bit_time} {bit4*vdd} {select+2*bit_time+edge} {bit3*vdd}
+ {select+3*bit_time} {bit3*vdd} {select+3*bit_time+edge} {bit2*vdd}
+ {select+4*bit_time} {bit2*vdd} {select+4*bit_time+edge} {bit1*vdd}
+ {select+5*bit_time} {bit1*vdd} {select+5*bit_time+edge} {bit0*vdd}
+ {select+6*bit_time} {bit0*vdd} {select+6*bit_time+edge} 0)

* POLE TRIM REGISTER IN ICARUS
* One threshold at half the supply, because a bridge's band between two thresholds reaches
* Verilog as x, and 0 to x counts as a rising edge. ppf_trim_cosim.vvp is compiled into the
* run folder before ngspice starts.
aadc [rst_n cs_n sdi sclk] [pin_rst_n pin_cs_n pin_sdi pin_sclk] trim_input
.model trim_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
alogic [pin_rst_n pin_cs_n pin_sdi pin_sclk] [pin_mode pin_trim4 pin_trim3 pin_trim2 pin_trim1 pin_trim0] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["ppf_trim_cosim.vvp"] delay=0.5n
adac [pin_trim0 pin_trim1 pin_trim2 pin_trim3 pin_trim4 pin_mode] [trim0 trim1 trim2 trim3 trim4 mode] trim_output
.model trim_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)

* FILTER AND LOAD
X1 vdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm trim0 trim1 trim2 trim3 trim4 mode ppf
cli out_ip out_in 2p
clq out_qp out_qn 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save out_ip out_in out_qp out_qn vdd trim0 trim1 trim2 trim3 trim4 mode

* The write ends at 0.77 us. The record runs to 2.7 us, and the tran measurement reads the last
* microsecond.
tran 1n 2.7u 0 2n
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata tran_run.dat out_i out_q

* MODE AND CODE ON THE REGISTER'S OUTPUTS
* Inside the frame the outputs must still hold the reset word, and after it the written one.
let threshold = v(vdd)[0] / 2
let bits = (v(trim0) gt threshold) + 2*(v(trim1) gt threshold) + 4*(v(trim2) gt threshold) + 8*(v(trim3) gt threshold) + 16*(v(trim4) gt threshold)
let mode_bit = v(mode) gt threshold
meas tran code_before find bits at=0.5u
meas tran code_held find bits at=2.6u
meas tran mode_before find mode_bit at=0.5u
meas tran mode_held find mode_bit at=2.6u
print code_before
print code_held
print mode_before
print mode_held
.endc
.end
