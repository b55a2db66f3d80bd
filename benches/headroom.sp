ppf headroom, Vds minus Vdsat of every device at rest and of stage 3's signal devices at the two-tone peak
.include $ROOT/cells/ppf.spice
.param vcm=0.6 amp=50m f1=9.5meg f2=10.5meg
* tones=0 silences the tones for the state at rest (see the control section)
.param tones=1

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* MIXER, 1 KOHM DIFFERENTIAL, TWO TONES A LEG
vip1 sip xip dc {vcm} sin({vcm} {tones*amp/2} {f1} 0 0 90)
vip2 xip 0 dc 0 sin(0 {tones*amp/2} {f2} 0 0 90)
vin1 sin xin dc {vcm} sin({vcm} {tones*amp/2} {f1} 0 0 270)
vin2 xin 0 dc 0 sin(0 {tones*amp/2} {f2} 0 0 270)
vqp1 sqp xqp dc {vcm} sin({vcm} {tones*amp/2} {f1} 0 0 0)
vqp2 xqp 0 dc 0 sin(0 {tones*amp/2} {f2} 0 0 0)
vqn1 sqn xqn dc {vcm} sin({vcm} {tones*amp/2} {f1} 0 0 180)
vqn2 xqn 0 dc 0 sin(0 {tones*amp/2} {f2} 0 0 180)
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

* at rest: the listing gives the full device names that show cuts short
* With the tones silenced, the state at rest is the DC state even where op falls back to a
* transient op, which takes every source's value at time zero.
alterparam tones=0
reset
op
show n : vds vdss ids > headroom_rest.txt
listing expand > headroom_listing.txt
alterparam tones=1
reset

* two-tone peak, stage 3 devices whose terminals carry the signal
save @n.x1.xc.x3.xofcip.nsg13_lv_pmos[vds] @n.x1.xc.x3.xofcip.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xogcip.nsg13_lv_pmos[vds] @n.x1.xc.x3.xogcip.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xofcin.nsg13_lv_pmos[vds] @n.x1.xc.x3.xofcin.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xogcin.nsg13_lv_pmos[vds] @n.x1.xc.x3.xogcin.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xofcqp.nsg13_lv_pmos[vds] @n.x1.xc.x3.xofcqp.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xogcqp.nsg13_lv_pmos[vds] @n.x1.xc.x3.xogcqp.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xofcqn.nsg13_lv_pmos[vds] @n.x1.xc.x3.xofcqn.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xogcqn.nsg13_lv_pmos[vds] @n.x1.xc.x3.xogcqn.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xlpcip.nsg13_lv_nmos[vds] @n.x1.xc.x3.xlpcip.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xhpcip.nsg13_lv_pmos[vds] @n.x1.xc.x3.xhpcip.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xhncip.nsg13_lv_nmos[vds] @n.x1.xc.x3.xhncip.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xtlip1.nsg13_lv_nmos[vds] @n.x1.xc.x3.xtlip1.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xinip1.nsg13_lv_nmos[vds] @n.x1.xc.x3.xinip1.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xdicip.nsg13_lv_pmos[vds] @n.x1.xc.x3.xdicip.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xsdcip.nsg13_lv_nmos[vds] @n.x1.xc.x3.xsdcip.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xlpcin.nsg13_lv_nmos[vds] @n.x1.xc.x3.xlpcin.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xhpcin.nsg13_lv_pmos[vds] @n.x1.xc.x3.xhpcin.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xhncin.nsg13_lv_nmos[vds] @n.x1.xc.x3.xhncin.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xtlin1.nsg13_lv_nmos[vds] @n.x1.xc.x3.xtlin1.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xinin1.nsg13_lv_nmos[vds] @n.x1.xc.x3.xinin1.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xdicin.nsg13_lv_pmos[vds] @n.x1.xc.x3.xdicin.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xsdcin.nsg13_lv_nmos[vds] @n.x1.xc.x3.xsdcin.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xlpcqp.nsg13_lv_nmos[vds] @n.x1.xc.x3.xlpcqp.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xhpcqp.nsg13_lv_pmos[vds] @n.x1.xc.x3.xhpcqp.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xhncqp.nsg13_lv_nmos[vds] @n.x1.xc.x3.xhncqp.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xtlqp1.nsg13_lv_nmos[vds] @n.x1.xc.x3.xtlqp1.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xinqp1.nsg13_lv_nmos[vds] @n.x1.xc.x3.xinqp1.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xdicqp.nsg13_lv_pmos[vds] @n.x1.xc.x3.xdicqp.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xsdcqp.nsg13_lv_nmos[vds] @n.x1.xc.x3.xsdcqp.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xlpcqn.nsg13_lv_nmos[vds] @n.x1.xc.x3.xlpcqn.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xhpcqn.nsg13_lv_pmos[vds] @n.x1.xc.x3.xhpcqn.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xhncqn.nsg13_lv_nmos[vds] @n.x1.xc.x3.xhncqn.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xtlqn1.nsg13_lv_nmos[vds] @n.x1.xc.x3.xtlqn1.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xinqn1.nsg13_lv_nmos[vds] @n.x1.xc.x3.xinqn1.nsg13_lv_nmos[vdss]
save @n.x1.xc.x3.xdicqn.nsg13_lv_pmos[vds] @n.x1.xc.x3.xdicqn.nsg13_lv_pmos[vdss]
save @n.x1.xc.x3.xsdcqn.nsg13_lv_nmos[vds] @n.x1.xc.x3.xsdcqn.nsg13_lv_nmos[vdss]
tran 0.5n 5u 0 1n
let m_xofcip = abs(@n.x1.xc.x3.xofcip.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xofcip.nsg13_lv_pmos[vdss])
let m_xogcip = abs(@n.x1.xc.x3.xogcip.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xogcip.nsg13_lv_pmos[vdss])
let m_xofcin = abs(@n.x1.xc.x3.xofcin.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xofcin.nsg13_lv_pmos[vdss])
let m_xogcin = abs(@n.x1.xc.x3.xogcin.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xogcin.nsg13_lv_pmos[vdss])
let m_xofcqp = abs(@n.x1.xc.x3.xofcqp.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xofcqp.nsg13_lv_pmos[vdss])
let m_xogcqp = abs(@n.x1.xc.x3.xogcqp.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xogcqp.nsg13_lv_pmos[vdss])
let m_xofcqn = abs(@n.x1.xc.x3.xofcqn.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xofcqn.nsg13_lv_pmos[vdss])
let m_xogcqn = abs(@n.x1.xc.x3.xogcqn.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xogcqn.nsg13_lv_pmos[vdss])
let m_xlpcip = abs(@n.x1.xc.x3.xlpcip.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xlpcip.nsg13_lv_nmos[vdss])
let m_xhpcip = abs(@n.x1.xc.x3.xhpcip.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xhpcip.nsg13_lv_pmos[vdss])
let m_xhncip = abs(@n.x1.xc.x3.xhncip.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xhncip.nsg13_lv_nmos[vdss])
let m_xtlip1 = abs(@n.x1.xc.x3.xtlip1.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xtlip1.nsg13_lv_nmos[vdss])
let m_xinip1 = abs(@n.x1.xc.x3.xinip1.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xinip1.nsg13_lv_nmos[vdss])
let m_xdicip = abs(@n.x1.xc.x3.xdicip.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xdicip.nsg13_lv_pmos[vdss])
let m_xsdcip = abs(@n.x1.xc.x3.xsdcip.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xsdcip.nsg13_lv_nmos[vdss])
let m_xlpcin = abs(@n.x1.xc.x3.xlpcin.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xlpcin.nsg13_lv_nmos[vdss])
let m_xhpcin = abs(@n.x1.xc.x3.xhpcin.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xhpcin.nsg13_lv_pmos[vdss])
let m_xhncin = abs(@n.x1.xc.x3.xhncin.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xhncin.nsg13_lv_nmos[vdss])
let m_xtlin1 = abs(@n.x1.xc.x3.xtlin1.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xtlin1.nsg13_lv_nmos[vdss])
let m_xinin1 = abs(@n.x1.xc.x3.xinin1.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xinin1.nsg13_lv_nmos[vdss])
let m_xdicin = abs(@n.x1.xc.x3.xdicin.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xdicin.nsg13_lv_pmos[vdss])
let m_xsdcin = abs(@n.x1.xc.x3.xsdcin.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xsdcin.nsg13_lv_nmos[vdss])
let m_xlpcqp = abs(@n.x1.xc.x3.xlpcqp.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xlpcqp.nsg13_lv_nmos[vdss])
let m_xhpcqp = abs(@n.x1.xc.x3.xhpcqp.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xhpcqp.nsg13_lv_pmos[vdss])
let m_xhncqp = abs(@n.x1.xc.x3.xhncqp.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xhncqp.nsg13_lv_nmos[vdss])
let m_xtlqp1 = abs(@n.x1.xc.x3.xtlqp1.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xtlqp1.nsg13_lv_nmos[vdss])
let m_xinqp1 = abs(@n.x1.xc.x3.xinqp1.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xinqp1.nsg13_lv_nmos[vdss])
let m_xdicqp = abs(@n.x1.xc.x3.xdicqp.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xdicqp.nsg13_lv_pmos[vdss])
let m_xsdcqp = abs(@n.x1.xc.x3.xsdcqp.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xsdcqp.nsg13_lv_nmos[vdss])
let m_xlpcqn = abs(@n.x1.xc.x3.xlpcqn.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xlpcqn.nsg13_lv_nmos[vdss])
let m_xhpcqn = abs(@n.x1.xc.x3.xhpcqn.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xhpcqn.nsg13_lv_pmos[vdss])
let m_xhncqn = abs(@n.x1.xc.x3.xhncqn.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xhncqn.nsg13_lv_nmos[vdss])
let m_xtlqn1 = abs(@n.x1.xc.x3.xtlqn1.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xtlqn1.nsg13_lv_nmos[vdss])
let m_xinqn1 = abs(@n.x1.xc.x3.xinqn1.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xinqn1.nsg13_lv_nmos[vdss])
let m_xdicqn = abs(@n.x1.xc.x3.xdicqn.nsg13_lv_pmos[vds]) - abs(@n.x1.xc.x3.xdicqn.nsg13_lv_pmos[vdss])
let m_xsdcqn = abs(@n.x1.xc.x3.xsdcqn.nsg13_lv_nmos[vds]) - abs(@n.x1.xc.x3.xsdcqn.nsg13_lv_nmos[vdss])
wrdata headroom_peak.dat m_xofcip m_xogcip m_xofcin m_xogcin m_xofcqp m_xogcqp m_xofcqn m_xogcqn m_xlpcip m_xhpcip m_xhncip m_xtlip1 m_xinip1 m_xdicip m_xsdcip m_xlpcin m_xhpcin m_xhncin m_xtlin1 m_xinin1 m_xdicin m_xsdcin m_xlpcqp m_xhpcqp m_xhncqp m_xtlqp1 m_xinqp1 m_xdicqp m_xsdcqp m_xlpcqn m_xhpcqn m_xhncqn m_xtlqn1 m_xinqn1 m_xdicqn m_xsdcqn
.endc
.end
