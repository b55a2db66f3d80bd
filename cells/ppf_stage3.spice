.subckt ppf_stage3 vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in

* REFERENCE, DRAIN AT THE TAILS' DRAIN VOLTAGE
* The tails' drains sit at the input common mode less the input devices' Vgs. A plain diode held the
* reference's drain at its Vgs, 0.15 V above the tails' at ss_cold, and the tails' current then followed
* the common mode by 3.2 % for 50 mV there, which moved stage 3's null by 1.9 %. A replica of the input
* devices, its gate on vcm, puts the reference's drain where the tails' are. Where the tails' drains sit
* above the reference's Vgs (tt, ff_hot), the replica leaves saturation and the reference's drain stays
* 26 to 82 mV below the tails'.
XRD1 sref iref vss vss sg13_lv_nmos w=5u l=2u ng=1    ; 1 uA/um at L2, unit of every tail
XRD2 sref iref vss vss sg13_lv_nmos w=5u l=2u ng=1
XRD3 sref iref vss vss sg13_lv_nmos w=5u l=2u ng=1
XRD4 sref iref vss vss sg13_lv_nmos w=5u l=2u ng=1
XRR iref vcm sref vss sg13_lv_nmos w=20u l=0.5u ng=4  ; input devices' density, 1 uA/um in 5 um fingers

* PMOS REFERENCE
XBS vbp iref vss vss sg13_lv_nmos w=10u l=2u ng=2    ; 10 uA sink
XBP vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1     ; 1 uA/um, like the mirrors

* NMOS CASCODE BIAS
* The split diodes' drains sit at a narrow replica's Vgs less a cascode's, which grows like the split
* units' Vdsat, plus a drop on 1.03 kohm. A drop on 17.6 kohm grew in proportion to the current, faster
* than Vdsat, and left the cascodes 44 mV inside triode at ff_hot and code 31 and the split diodes
* 0.2 mV above their Vdsat at ff_hot and code 0.
XBCP vbnc vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=4   ; 40 uA source, four units of XBP
XBCN vbnc vbnc zc vss sg13_lv_nmos w=1.36u l=0.35u ng=2 ; 0.68 um fingers at 29 uA/um, so its Vgs less a cascode's follows the split units' Vdsat from 0.55 to 1.6 of the rest current
XBRN zc vss vss rppd w=2u l=0.5u b=0              ; short, about 0.1 kohm: a drop that grows with the current took the diode's room at low current

* PMOS CASCODE BIAS
XBCS vbpc iref vss vss sg13_lv_nmos w=10u l=2u ng=2  ; 10 uA sink
XBCQ vbpc vbpc vdd vdd sg13_lv_pmos w=0.69u l=0.3u ng=1 ; short, its Vsg less a cascode's follows the mirrors' Vdsat

* OUTPUT SOURCE REFERENCE
XBOS xs iref vss vss sg13_lv_nmos w=20u l=2u ng=4    ; 20 uA sink, tail density
XBOC vbpo vbnc xs vss sg13_lv_nmos w=20u l=0.35u ng=4 ; cascode holds xs near the tails' drain voltage
XBOD xo vbpo vdd vdd sg13_lv_pmos w=20u l=1u ng=2    ; 1 uA/um at L1, low-voltage cascode diode
XBODC vbpo vbpc xo vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; cascode

* I BLOCK, INPUT PAIR AND TAILS
XINIP1 dip in_ip sip vss sg13_lv_nmos w=50u l=0.5u ng=10    ; 1 uA/um, low Vgs leaves the tails room at the two-tone peak
XINIP2 dip in_ip sip vss sg13_lv_nmos w=50u l=0.5u ng=10
XININ1 din in_in sin vss sg13_lv_nmos w=50u l=0.5u ng=10
XININ2 din in_in sin vss sg13_lv_nmos w=50u l=0.5u ng=10
XTLIP1 sip iref vss vss sg13_lv_nmos w=25u l=2u ng=5     ; 25 uA a unit, fingers of the reference diode's width
XTLIP2 sip iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLIP3 sip iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLIP4 sip iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLIN1 sin iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLIN2 sin iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLIN3 sin iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLIN4 sin iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XRSI sip sin vss rppd w=2u l=46.15u b=0     ; 6 kohm, signal current only, no DC drop

* I BLOCK, INPUT DIODES
XDIIP1 xip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2     ; 20 uA a unit at 1 uA/um, L1
XDIIP2 xip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIIP3 xip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIIP4 xip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIIP5 xip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDICIP dip vbpc xip vdd sg13_lv_pmos w=100u l=0.5u ng=10  ; holds the diode drain at the copies' drain voltage
XDIIN1 xin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIIN2 xin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIIN3 xin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIIN4 xin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIIN5 xin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDICIN din vbpc xin vdd sg13_lv_pmos w=100u l=0.5u ng=10

* I BLOCK, SPLIT BRANCH
XSCIP yip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2       ; one unit, 20 uA into the split node
XSCCIP nip vbpc yip vdd sg13_lv_pmos w=20u l=0.5u ng=2
XSDIP1 zip nip vss vss sg13_lv_nmos w=1u l=1u ng=1      ; 10 uA, twice the bias core's density for room under the cascode
XSDIP2 zip nip vss vss sg13_lv_nmos w=1u l=1u ng=1
XSDCIP nip vbnc zip vss sg13_lv_nmos w=20u l=0.35u ng=4  ; 1 uA/um, 5 um fingers
XSCIN yin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XSCCIN nin vbpc yin vdd sg13_lv_pmos w=20u l=0.5u ng=2
XSDIN1 zin nin vss vss sg13_lv_nmos w=1u l=1u ng=1
XSDIN2 zin nin vss vss sg13_lv_nmos w=1u l=1u ng=1
XSDCIN nin vbnc zin vss sg13_lv_nmos w=20u l=0.35u ng=4

* I BLOCK, SPLIT CAPACITORS
XCSIP1 nip vss cap_cmim w=14.36u l=14.36u  ; quarter of cs, null near 13.08 MHz extracted, common-centroid array
XCSIP2 nip vss cap_cmim w=14.36u l=14.36u
XCSIP3 nip vss cap_cmim w=14.36u l=14.36u
XCSIP4 nip vss cap_cmim w=14.36u l=14.36u
XCSIN1 nin vss cap_cmim w=14.36u l=14.36u
XCSIN2 nin vss cap_cmim w=14.36u l=14.36u
XCSIN3 nin vss cap_cmim w=14.36u l=14.36u
XCSIN4 nin vss cap_cmim w=14.36u l=14.36u

* I BLOCK, LOW-PASS COPIES
XLPIP1 uip nip vss vss sg13_lv_nmos w=2u l=1u ng=2      ; nine units of two split units, M/ks = 9
XLPIP2 uip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIP3 uip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIP4 uip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIP5 uip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIP6 uip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIP7 uip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIP8 uip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIP9 uip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPCIP out_in vbnc uip vss sg13_lv_nmos w=180u l=0.35u ng=18  ; no unit to match, 10 um fingers keep the extracted device count down
XLPIN1 uin nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIN2 uin nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIN3 uin nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIN4 uin nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIN5 uin nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIN6 uin nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIN7 uin nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIN8 uin nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPIN9 uin nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPCIN out_ip vbnc uin vss sg13_lv_nmos w=180u l=0.35u ng=18

* I BLOCK, HIGH-PASS COPIES, INPUT COPY MINUS DIODE COPY
XHPIP1 vip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2    ; nine units, M = 1.8 of the input diode
XHPIP2 vip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIP3 vip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIP4 vip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIP5 vip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIP6 vip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIP7 vip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIP8 vip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIP9 vip dip vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPCIP out_qn vbpc vip vdd sg13_lv_pmos w=180u l=0.5u ng=18
XHNIP1 wip nip vss vss sg13_lv_nmos w=2u l=1u ng=2      ; removes the low-pass part
XHNIP2 wip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIP3 wip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIP4 wip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIP5 wip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIP6 wip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIP7 wip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIP8 wip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIP9 wip nip vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNCIP out_qn vbnc wip vss sg13_lv_nmos w=180u l=0.35u ng=18
XHPIN1 vin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIN2 vin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIN3 vin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIN4 vin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIN5 vin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIN6 vin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIN7 vin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIN8 vin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPIN9 vin din vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPCIN out_qp vbpc vin vdd sg13_lv_pmos w=180u l=0.5u ng=18
XHNIN1 win nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIN2 win nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIN3 win nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIN4 win nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIN5 win nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIN6 win nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIN7 win nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIN8 win nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNIN9 win nin vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNCIN out_qp vbnc win vss sg13_lv_nmos w=180u l=0.35u ng=18

* Q BLOCK, INPUT PAIR AND TAILS
XINQP1 dqp in_qp sqp vss sg13_lv_nmos w=50u l=0.5u ng=10
XINQP2 dqp in_qp sqp vss sg13_lv_nmos w=50u l=0.5u ng=10
XINQN1 dqn in_qn sqn vss sg13_lv_nmos w=50u l=0.5u ng=10
XINQN2 dqn in_qn sqn vss sg13_lv_nmos w=50u l=0.5u ng=10
XTLQP1 sqp iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLQP2 sqp iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLQP3 sqp iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLQP4 sqp iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLQN1 sqn iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLQN2 sqn iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLQN3 sqn iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XTLQN4 sqn iref vss vss sg13_lv_nmos w=25u l=2u ng=5
XRSQ sqp sqn vss rppd w=2u l=46.15u b=0

* Q BLOCK, INPUT DIODES
XDIQP1 xqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIQP2 xqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIQP3 xqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIQP4 xqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIQP5 xqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDICQP dqp vbpc xqp vdd sg13_lv_pmos w=100u l=0.5u ng=10
XDIQN1 xqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIQN2 xqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIQN3 xqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIQN4 xqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDIQN5 xqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XDICQN dqn vbpc xqn vdd sg13_lv_pmos w=100u l=0.5u ng=10

* Q BLOCK, SPLIT BRANCH
XSCQP yqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XSCCQP nqp vbpc yqp vdd sg13_lv_pmos w=20u l=0.5u ng=2
XSDQP1 zqp nqp vss vss sg13_lv_nmos w=1u l=1u ng=1
XSDQP2 zqp nqp vss vss sg13_lv_nmos w=1u l=1u ng=1
XSDCQP nqp vbnc zqp vss sg13_lv_nmos w=20u l=0.35u ng=4
XSCQN yqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XSCCQN nqn vbpc yqn vdd sg13_lv_pmos w=20u l=0.5u ng=2
XSDQN1 zqn nqn vss vss sg13_lv_nmos w=1u l=1u ng=1
XSDQN2 zqn nqn vss vss sg13_lv_nmos w=1u l=1u ng=1
XSDCQN nqn vbnc zqn vss sg13_lv_nmos w=20u l=0.35u ng=4

* Q BLOCK, SPLIT CAPACITORS
XCSQP1 nqp vss cap_cmim w=14.36u l=14.36u
XCSQP2 nqp vss cap_cmim w=14.36u l=14.36u
XCSQP3 nqp vss cap_cmim w=14.36u l=14.36u
XCSQP4 nqp vss cap_cmim w=14.36u l=14.36u
XCSQN1 nqn vss cap_cmim w=14.36u l=14.36u
XCSQN2 nqn vss cap_cmim w=14.36u l=14.36u
XCSQN3 nqn vss cap_cmim w=14.36u l=14.36u
XCSQN4 nqn vss cap_cmim w=14.36u l=14.36u

* Q BLOCK, LOW-PASS COPIES
XLPQP1 uqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQP2 uqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQP3 uqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQP4 uqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQP5 uqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQP6 uqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQP7 uqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQP8 uqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQP9 uqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPCQP out_qn vbnc uqp vss sg13_lv_nmos w=180u l=0.35u ng=18
XLPQN1 uqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQN2 uqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQN3 uqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQN4 uqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQN5 uqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQN6 uqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQN7 uqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQN8 uqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPQN9 uqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XLPCQN out_qp vbnc uqn vss sg13_lv_nmos w=180u l=0.35u ng=18

* Q BLOCK, HIGH-PASS COPIES, INPUT COPY MINUS DIODE COPY
XHPQP1 vqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQP2 vqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQP3 vqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQP4 vqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQP5 vqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQP6 vqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQP7 vqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQP8 vqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQP9 vqp dqp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPCQP out_ip vbpc vqp vdd sg13_lv_pmos w=180u l=0.5u ng=18
XHNQP1 wqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQP2 wqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQP3 wqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQP4 wqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQP5 wqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQP6 wqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQP7 wqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQP8 wqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQP9 wqp nqp vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNCQP out_ip vbnc wqp vss sg13_lv_nmos w=180u l=0.35u ng=18
XHPQN1 vqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQN2 vqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQN3 vqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQN4 vqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQN5 vqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQN6 vqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQN7 vqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQN8 vqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPQN9 vqn dqn vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XHPCQN out_in vbpc vqn vdd sg13_lv_pmos w=180u l=0.5u ng=18
XHNQN1 wqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQN2 wqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQN3 wqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQN4 wqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQN5 wqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQN6 wqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQN7 wqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQN8 wqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNQN9 wqn nqn vss vss sg13_lv_nmos w=2u l=1u ng=2
XHNCQN out_in vbnc wqn vss sg13_lv_nmos w=180u l=0.35u ng=18

* OUTPUT SOURCES
XOFIP fip vbpo vdd vdd sg13_lv_pmos w=140u l=1u ng=14  ; fixed share, 140 uA at 1 uA/um
XOFCIP out_ip vbpc fip vdd sg13_lv_pmos w=140u l=0.5u ng=14
XOGIP gip ctl vdd vdd sg13_lv_pmos w=80u l=1u ng=8   ; CMFB share, 40 uA at 0.5 uA/um, copy of the CMFB load
XOGCIP out_ip vbpc gip vdd sg13_lv_pmos w=40u l=0.5u ng=4
XOFIN fin vbpo vdd vdd sg13_lv_pmos w=140u l=1u ng=14
XOFCIN out_in vbpc fin vdd sg13_lv_pmos w=140u l=0.5u ng=14
XOGIN gin ctl vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XOGCIN out_in vbpc gin vdd sg13_lv_pmos w=40u l=0.5u ng=4
XOFQP fqp vbpo vdd vdd sg13_lv_pmos w=140u l=1u ng=14
XOFCQP out_qp vbpc fqp vdd sg13_lv_pmos w=140u l=0.5u ng=14
XOGQP gqp ctl vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XOGCQP out_qp vbpc gqp vdd sg13_lv_pmos w=40u l=0.5u ng=4
XOFQN fqn vbpo vdd vdd sg13_lv_pmos w=140u l=1u ng=14
XOFCQN out_qn vbpc fqn vdd sg13_lv_pmos w=140u l=0.5u ng=14
XOGQN gqn ctl vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XOGCQN out_qn vbpc gqn vdd sg13_lv_pmos w=40u l=0.5u ng=4

* LOADS TO THE STAR
XRLIP out_ip cm_sense vss rppd w=2u l=15.38u b=0   ; 2 kohm, output pole near 20 MHz against 4 pF a side
XRLIN out_in cm_sense vss rppd w=2u l=15.38u b=0
XRLQP out_qp cm_sense vss rppd w=2u l=15.38u b=0
XRLQN out_qn cm_sense vss rppd w=2u l=15.38u b=0

* COMMON-MODE LOOP
XCEA cda cm_in ctail vss sg13_lv_nmos w=10u l=0.5u ng=2  ; 2 uA/um at balance
XCEB ctl vcm ctail vss sg13_lv_nmos w=10u l=0.5u ng=2
XCET ctail iref vss vss sg13_lv_nmos w=40u l=2u ng=8   ; 40 uA, copy of the reference
XCLA cda cda vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XCLB ctl ctl vdd vdd sg13_lv_pmos w=40u l=1u ng=4      ; reference of the CMFB shares
XCRZ cm_in czc vss rppd w=2u l=7.69u b=0              ; 1 kohm zero, about 15 deg of margin
XCCC czc vss cap_cmim w=63.25u l=63.25u              ; 6 pF dominant pole at the star
.ends ppf_stage3
