.subckt ppf_lhfd vdd vss inp inn lp_p lp_n hp_p hp_n vbn vbnc vbpc
+ rs=6k      ; source-to-source degeneration
+ cs=2p      ; split capacitor, from the simulated diode gm, four unit instances a half

* Currents are fixed: 50 uA a half, split ratio ks = 0.4 and copy ratio M = 1. Matched mirror
* devices are unit instances, because the fingers of one instance share its mismatch draw and
* its length error.

* INPUT PAIR AND TAILS
XMIP dp inp sp vss sg13_lv_nmos w=25u l=0.5u ng=5     ; 2 uA/um, gm/Id near 17 for a short degenerated pair
XMIN dn inn sn vss sg13_lv_nmos w=25u l=0.5u ng=5     ; matches XMIP
XMTP sp vbn vss vss sg13_lv_nmos w=50u l=2u ng=10     ; 1 uA/um at L2, fingers of the stage reference diode
XMTN sn vbn vss vss sg13_lv_nmos w=50u l=2u ng=10     ; matches XMTP
XRS sp sn vss rppd w=2u l={2e-6*rs/260} b=0          ; carries signal current only, no DC drop

* INPUT DIODES, LOW-VOLTAGE CASCODE
XMDP1 xp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; 10 uA unit at 1 uA/um and L1, Vdsat fits under vdd at ff, 85 C, 1.08 V
XMDP2 xp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMDP1
XMDP3 xp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMDP1
XMDP4 xp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMDP1
XMDP5 xp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMDP1
XMDPC dp vbpc xp vdd sg13_lv_pmos w=50u l=0.5u ng=5  ; cascode at 1 uA/um, holds xp at the copies' drain voltage
XMDN1 xn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; matches XMDP1
XMDN2 xn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMDN1
XMDN3 xn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMDN1
XMDN4 xn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMDN1
XMDN5 xn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMDN1
XMDNC dn vbpc xn vdd sg13_lv_pmos w=50u l=0.5u ng=5  ; matches XMDPC

* SPLIT BRANCH COPIES
XMSP1 yp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; two units of the input diode, ks = 0.4
XMSP2 yp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMSP1
XMSPC np vbpc yp vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; cascode, same density
XMSN1 yn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; matches XMSP1
XMSN2 yn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMSN1
XMSNC nn vbpc yn vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; matches XMSPC

* SPLIT DIODES AND CAPACITORS
* The split unit (w=2.2u l=3.65u at 10 uA) runs at 16.6 uA a square. A low-voltage cascoded diode
* leaves Vgs - Vdsat(diode) - Vdsat(cascode) to its two devices, and that room grows with the current
* density at a given gate area; the copies' stack leaves Vout - Vdsat(copy) - Vdsat(cascode) under
* the 0.60 V output common mode, and that room falls with it. The unit's W/L of 0.6 on the gate area
* of the earlier w=2u l=4u unit keeps the split stack in saturation at ff, 85 C, 1.08 V and brings the
* copies' stack to about 25 mV in all at ff_hot and code 31 (1.5 times the reset current), where
* W/L = 0.5 left it 11 mV short.
* Its gate and those of its ten copies add about 0.8 pF to the node, which cs leaves out.
XMLP1 zp np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; split unit, 16.6 uA a square
XMLP2 zp np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMLP1
XMLPC np vbnc zp vss sg13_lv_nmos w=40u l=0.35u ng=20  ; cascode at 0.5 uA/um for a low Vdsat, biased from a replica of the split unit
XMLN1 zn nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; matches XMLP1
XMLN2 zn nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMLN1
XMLNC nn vbnc zn vss sg13_lv_nmos w=40u l=0.35u ng=20  ; matches XMLPC
XCP1 np vss cap_cmim w={sqrt(cs/6e-3)} l={sqrt(cs/6e-3)}  ; a quarter of cs, 1.5 fF/um2, common-centroid array with the other halves
XCP2 np vss cap_cmim w={sqrt(cs/6e-3)} l={sqrt(cs/6e-3)}  ; unit of XCP1
XCP3 np vss cap_cmim w={sqrt(cs/6e-3)} l={sqrt(cs/6e-3)}  ; unit of XCP1
XCP4 np vss cap_cmim w={sqrt(cs/6e-3)} l={sqrt(cs/6e-3)}  ; unit of XCP1
XCN1 nn vss cap_cmim w={sqrt(cs/6e-3)} l={sqrt(cs/6e-3)}  ; unit of XCP1
XCN2 nn vss cap_cmim w={sqrt(cs/6e-3)} l={sqrt(cs/6e-3)}  ; unit of XCP1
XCN3 nn vss cap_cmim w={sqrt(cs/6e-3)} l={sqrt(cs/6e-3)}  ; unit of XCP1
XCN4 nn vss cap_cmim w={sqrt(cs/6e-3)} l={sqrt(cs/6e-3)}  ; unit of XCP1

* LOW-PASS OUTPUTS
XMOP1 up np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; five split units for M/ks, 50 uA
XMOP2 up np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMOP1
XMOP3 up np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMOP1
XMOP4 up np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMOP1
XMOP5 up np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMOP1
XMOPC lp_p vbnc up vss sg13_lv_nmos w=100u l=0.35u ng=50  ; cascode
XMON1 un nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; matches XMOP1
XMON2 un nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMON1
XMON3 un nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMON1
XMON4 un nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMON1
XMON5 un nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMON1
XMONC lp_n vbnc un vss sg13_lv_nmos w=100u l=0.35u ng=50  ; matches XMOPC

* HIGH-PASS OUTPUTS, INPUT COPY MINUS DIODE COPY
XMHP1 vp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; five input diode units, M = 1
XMHP2 vp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMHP1
XMHP3 vp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMHP1
XMHP4 vp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMHP1
XMHP5 vp dp vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMHP1
XMHPC hp_p vbpc vp vdd sg13_lv_pmos w=50u l=0.5u ng=5  ; cascode
XMHN1 vn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; matches XMHP1
XMHN2 vn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMHN1
XMHN3 vn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMHN1
XMHN4 vn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMHN1
XMHN5 vn dn vdd vdd sg13_lv_pmos w=10u l=1u  ; unit of XMHN1
XMHNC hp_n vbpc vn vdd sg13_lv_pmos w=50u l=0.5u ng=5  ; matches XMHPC
XMKP1 wp np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; removes the low-pass part, five split units
XMKP2 wp np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMKP1
XMKP3 wp np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMKP1
XMKP4 wp np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMKP1
XMKP5 wp np vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMKP1
XMKPC hp_p vbnc wp vss sg13_lv_nmos w=100u l=0.35u ng=50  ; cascode
XMKN1 wn nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; matches XMKP1
XMKN2 wn nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMKN1
XMKN3 wn nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMKN1
XMKN4 wn nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMKN1
XMKN5 wn nn vss vss sg13_lv_nmos w=2.2u l=3.65u  ; unit of XMKN1
XMKNC hp_n vbnc wn vss sg13_lv_nmos w=100u l=0.35u ng=50  ; matches XMKPC
.ends ppf_lhfd
