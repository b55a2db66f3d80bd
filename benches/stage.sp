ppf stage, LP and HP paths, split-node swing and IM3 of each stage
.param vcm=0.6 f1=9.5meg f2=10.5meg
* tran=0 leaves out the two-tone run, for the pole placement at many corners
.param tran=1
* Tone amplitudes (differential peak, each tone) near the level that each stage sees inside the filter at tt.
.param amp1=50m amp2=65m amp3=80m

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
XB1 vdd 0 r1 r2 r3 trim0 trim1 trim2 trim3 trim4 mode ppf_bias
XB2 vdd 0 l2 l3 spare trim0 trim1 trim2 trim3 trim4 mode ppf_bias
XMSPARE spare spare 0 0 sg13_lv_nmos w=5u l=2u ng=4

vtran tran_flag 0 {tran}

* POLE TRIM CODE, STATIC
.include $ROOT/benches/trim_code.inc

* STAGE 1, DRIVEN ON I AND THEN ON Q IN AC, WITH TWO WANTED TONES IN TRAN
vip11 sip1 xip1 dc {vcm} ac 0.5 0 sin({vcm} {amp1/2} {f1} 0 0 90)
vip21 xip1 0 dc 0 sin(0 {amp1/2} {f2} 0 0 90)
vin11 sin1 xin1 dc {vcm} ac 0.5 180 sin({vcm} {amp1/2} {f1} 0 0 270)
vin21 xin1 0 dc 0 sin(0 {amp1/2} {f2} 0 0 270)
vqp11 sqp1 xqp1 dc {vcm} ac 0 0 sin({vcm} {amp1/2} {f1} 0 0 0)
vqp21 xqp1 0 dc 0 sin(0 {amp1/2} {f2} 0 0 0)
vqn11 sqn1 xqn1 dc {vcm} ac 0 180 sin({vcm} {amp1/2} {f1} 0 0 180)
vqn21 xqn1 0 dc 0 sin(0 {amp1/2} {f2} 0 0 180)
rip1 sip1 ip1 500
rin1 sin1 in1 500
rqp1 sqp1 qp1 500
rqn1 sqn1 qn1 500
XS1 vdd 0 ip1 in1 qp1 qn1 oip1 oin1 oqp1 oqn1 vcm r1 cs1 cs1 ppf_stage1

* STAGE 2, DRIVEN ON I AND THEN ON Q IN AC, WITH TWO WANTED TONES IN TRAN
vip12 sip2 xip2 dc {vcm} ac 0.5 0 sin({vcm} {amp2/2} {f1} 0 0 90)
vip22 xip2 0 dc 0 sin(0 {amp2/2} {f2} 0 0 90)
vin12 sin2 xin2 dc {vcm} ac 0.5 180 sin({vcm} {amp2/2} {f1} 0 0 270)
vin22 xin2 0 dc 0 sin(0 {amp2/2} {f2} 0 0 270)
vqp12 sqp2 xqp2 dc {vcm} ac 0 0 sin({vcm} {amp2/2} {f1} 0 0 0)
vqp22 xqp2 0 dc 0 sin(0 {amp2/2} {f2} 0 0 0)
vqn12 sqn2 xqn2 dc {vcm} ac 0 180 sin({vcm} {amp2/2} {f1} 0 0 180)
vqn22 xqn2 0 dc 0 sin(0 {amp2/2} {f2} 0 0 180)
rip2 sip2 ip2 500
rin2 sin2 in2 500
rqp2 sqp2 qp2 500
rqn2 sqn2 qn2 500
XS2 vdd 0 ip2 in2 qp2 qn2 oip2 oin2 oqp2 oqn2 vcm r2 cs2 cs2 ppf_stage2

* STAGE 3, DRIVEN ON I AND THEN ON Q IN AC, WITH TWO WANTED TONES IN TRAN
vip13 sip3 xip3 dc {vcm} ac 0.5 0 sin({vcm} {amp3/2} {f1} 0 0 90)
vip23 xip3 0 dc 0 sin(0 {amp3/2} {f2} 0 0 90)
vin13 sin3 xin3 dc {vcm} ac 0.5 180 sin({vcm} {amp3/2} {f1} 0 0 270)
vin23 xin3 0 dc 0 sin(0 {amp3/2} {f2} 0 0 270)
vqp13 sqp3 xqp3 dc {vcm} ac 0 0 sin({vcm} {amp3/2} {f1} 0 0 0)
vqp23 xqp3 0 dc 0 sin(0 {amp3/2} {f2} 0 0 0)
vqn13 sqn3 xqn3 dc {vcm} ac 0 180 sin({vcm} {amp3/2} {f1} 0 0 180)
vqn23 xqn3 0 dc 0 sin(0 {amp3/2} {f2} 0 0 180)
rip3 sip3 ip3 500
rin3 sin3 in3 500
rqp3 sqp3 qp3 500
rqn3 sqn3 qn3 500
XS3 vdd 0 ip3 in3 qp3 qn3 oip3 oin3 oqp3 oqn3 vcm r3 cs3 cs3 ppf_stage3

* LOADS, THE NEXT STAGE OR THE 2 PF DIFFERENTIAL LOAD
XL2 vdd 0 oip1 oin1 oqp1 oqn1 lip2 lin2 lqp2 lqn2 vcm l2 ls2 ls2 ppf_stage2
XL3 vdd 0 oip2 oin2 oqp2 oqn2 lip3 lin3 lqp3 lqn3 vcm l3 ls3 ls3 ppf_stage3
cli3 oip3 oin3 2p
clq3 oqp3 oqn3 2p
cli4 lip3 lin3 2p
clq4 lqp3 lqn3 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* SPLIT NODE OF STAGES 1 AND 2, P SIDE OF THE I BLOCK
* Gate and drain capacitances from the operating point; gm is that of the split diode.
op
let tran_run = v(tran_flag)
let cmim_s1 = @c.xs1.x0.xi.xcp1.c1[capacitance] + @c.xs1.x0.xi.xcp2.c1[capacitance] + @c.xs1.x0.xi.xcp3.c1[capacitance] + @c.xs1.x0.xi.xcp4.c1[capacitance]
let gate_s1 = @n.xs1.x0.xi.xmlp1.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmlp2.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmop1.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmop2.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmop3.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmop4.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmop5.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmkp1.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmkp2.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmkp3.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmkp4.nsg13_lv_nmos[cgg] + @n.xs1.x0.xi.xmkp5.nsg13_lv_nmos[cgg]
let rest_s1 = @n.xs1.x0.xi.xmlpc.nsg13_lv_nmos[cdd] + @n.xs1.x0.xi.xmlpc.nsg13_lv_nmos[cjd] + @n.xs1.x0.xi.xmspc.nsg13_lv_pmos[cdd] + @n.xs1.x0.xi.xmspc.nsg13_lv_pmos[cjd]
let gm_s1 = @n.xs1.x0.xi.xmlp1.nsg13_lv_nmos[gm] + @n.xs1.x0.xi.xmlp2.nsg13_lv_nmos[gm]
let cmim_s2 = @c.xs2.x0.xi.xcp1.c1[capacitance] + @c.xs2.x0.xi.xcp2.c1[capacitance] + @c.xs2.x0.xi.xcp3.c1[capacitance] + @c.xs2.x0.xi.xcp4.c1[capacitance]
let gate_s2 = @n.xs2.x0.xi.xmlp1.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmlp2.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmop1.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmop2.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmop3.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmop4.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmop5.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmkp1.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmkp2.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmkp3.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmkp4.nsg13_lv_nmos[cgg] + @n.xs2.x0.xi.xmkp5.nsg13_lv_nmos[cgg]
let rest_s2 = @n.xs2.x0.xi.xmlpc.nsg13_lv_nmos[cdd] + @n.xs2.x0.xi.xmlpc.nsg13_lv_nmos[cjd] + @n.xs2.x0.xi.xmspc.nsg13_lv_pmos[cdd] + @n.xs2.x0.xi.xmspc.nsg13_lv_pmos[cjd]
let gm_s2 = @n.xs2.x0.xi.xmlp1.nsg13_lv_nmos[gm] + @n.xs2.x0.xi.xmlp2.nsg13_lv_nmos[gm]
let margin_diode_s1 = @n.xs1.x0.xi.xmlp1.nsg13_lv_nmos[vds] - @n.xs1.x0.xi.xmlp1.nsg13_lv_nmos[vdss]
let margin_cascode_s1 = @n.xs1.x0.xi.xmlpc.nsg13_lv_nmos[vds] - @n.xs1.x0.xi.xmlpc.nsg13_lv_nmos[vdss]
let margin_diode_s2 = @n.xs2.x0.xi.xmlp1.nsg13_lv_nmos[vds] - @n.xs2.x0.xi.xmlp1.nsg13_lv_nmos[vdss]
let margin_cascode_s2 = @n.xs2.x0.xi.xmlpc.nsg13_lv_nmos[vds] - @n.xs2.x0.xi.xmlpc.nsg13_lv_nmos[vdss]
print line tran_run cmim_s1 gate_s1 rest_s1 gm_s1 cmim_s2 gate_s2 rest_s2 gm_s2 margin_diode_s1 margin_cascode_s1 margin_diode_s2 margin_cascode_s2 > stage_op.txt

ac dec 100 100k 300meg
let in_i = v(ip1) - v(in1)
let out_i = v(oip1) - v(oin1)
let out_q = v(oqp1) - v(oqn1)
wrdata stage1_ac.dat in_i out_i out_q
let in_i = v(ip2) - v(in2)
let out_i = v(oip2) - v(oin2)
let out_q = v(oqp2) - v(oqn2)
wrdata stage2_ac.dat in_i out_i out_q
let in_i = v(ip3) - v(in3)
let out_i = v(oip3) - v(oin3)
let out_q = v(oqp3) - v(oqn3)
wrdata stage3_ac.dat in_i out_i out_q

* the same on Q, for the Q block's LP and HP
alter vip11 acmag = 0
alter vin11 acmag = 0
alter vqp11 acmag = 0.5
alter vqn11 acmag = 0.5
alter vip12 acmag = 0
alter vin12 acmag = 0
alter vqp12 acmag = 0.5
alter vqn12 acmag = 0.5
alter vip13 acmag = 0
alter vin13 acmag = 0
alter vqp13 acmag = 0.5
alter vqn13 acmag = 0.5
ac dec 100 100k 300meg
let in_q = v(qp1) - v(qn1)
let out_i = v(oip1) - v(oin1)
let out_q = v(oqp1) - v(oqn1)
wrdata stage1_acq.dat in_q out_i out_q
let in_q = v(qp2) - v(qn2)
let out_i = v(oip2) - v(oin2)
let out_q = v(oqp2) - v(oqn2)
wrdata stage2_acq.dat in_q out_i out_q
let in_q = v(qp3) - v(qn3)
let out_i = v(oip3) - v(oin3)
let out_q = v(oqp3) - v(oqn3)
wrdata stage3_acq.dat in_q out_i out_q

if op1.tran_run > 0.5
save oip1 oin1 oqp1 oqn1 oip2 oin2 oqp2 oqn2 oip3 oin3 oqp3 oqn3 xs1.x0.xi.np xs2.x0.xi.np xs3.nip
tran 0.5n 5u 0 1n
let out_i = v(oip1) - v(oin1)
let out_q = v(oqp1) - v(oqn1)
let split = v(xs1.x0.xi.np)
wrdata stage1_im3.dat out_i out_q split
let out_i = v(oip2) - v(oin2)
let out_q = v(oqp2) - v(oqn2)
let split = v(xs2.x0.xi.np)
wrdata stage2_im3.dat out_i out_q split
let out_i = v(oip3) - v(oin3)
let out_q = v(oqp3) - v(oqn3)
let split = v(xs3.nip)
wrdata stage3_im3.dat out_i out_q split
end
.endc
.end
