.subckt ppf_lhfd vdd vss inp inn lp_p lp_n hp_p hp_n vbn vbnc vbpc
+ it=50u     ; tail current of each half
+ ratio=1    ; output copy ratio M
+ split=0.2  ; split branch ratio ks
+ rs=6k      ; source-to-source degeneration
+ cs=2p      ; split capacitor, from the simulated diode gm

* INPUT PAIR AND TAILS
XMIP dp inp sp vss sg13_lv_nmos w={it/2} l=0.5u ng={floor((it/2)/5e-6+0.5)}     ; 2 uA/um, gm/Id near 17 for a short degenerated pair
XMIN dn inn sn vss sg13_lv_nmos w={it/2} l=0.5u ng={floor((it/2)/5e-6+0.5)}     ; matches XMIP
XMTP sp vbn vss vss sg13_lv_nmos w={it} l=2u ng={floor(it/5e-6+0.5)}        ; 1 uA/um at L2, same density as the stage reference diode
XMTN sn vbn vss vss sg13_lv_nmos w={it} l=2u ng={floor(it/5e-6+0.5)}        ; matches XMTP
XRS sp sn vss rppd w=2u l={2e-6*rs/260} b=0              ; carries signal current only, no DC drop

* INPUT DIODES, LOW-VOLTAGE CASCODE
XMDP xp dp vdd vdd sg13_lv_pmos w={it} l=1u ng={floor((it)/10e-6+0.5)}       ; 1 uA/um at L1, Vdsat fits under vdd at ff, 85 C, 1.08 V
XMDPC dp vbpc xp vdd sg13_lv_pmos w={it} l=0.5u ng={floor((it)/10e-6+0.5)}   ; cascode at 1 uA/um, holds xp at the copies' drain voltage
XMDN xn dn vdd vdd sg13_lv_pmos w={it} l=1u ng={floor((it)/10e-6+0.5)}       ; matches XMDP
XMDNC dn vbpc xn vdd sg13_lv_pmos w={it} l=0.5u ng={floor((it)/10e-6+0.5)}   ; matches XMDPC

* SPLIT BRANCH COPIES
XMSP yp dp vdd vdd sg13_lv_pmos w={split*it} l=1u ng={floor((split*it)/10e-6+0.5)}        ; ratio ks of the input diode
XMSPC np vbpc yp vdd sg13_lv_pmos w={split*it} l=0.5u ng={floor((split*it)/10e-6+0.5)}    ; cascode, same density
XMSN yn dn vdd vdd sg13_lv_pmos w={split*it} l=1u ng={floor((split*it)/10e-6+0.5)}        ; matches XMSP
XMSNC nn vbpc yn vdd sg13_lv_pmos w={split*it} l=0.5u ng={floor((split*it)/10e-6+0.5)}    ; matches XMSPC

* SPLIT DIODES AND CAPACITORS
XMLP zp np vss vss sg13_lv_nmos w={split*it/5} l=1u ng={floor((split*it/5)/2e-6+0.5)}        ; 5 uA/um at L1, the bias core's own unit density so gm tracks 1/R
XMLPC np vbnc zp vss sg13_lv_nmos w={2*split*it/5} l=0.5u ng={floor((2*split*it/5)/2e-6+0.5)}    ; cascode at 2.5 uA/um, keeps zp at the copies' drain voltage
XMLN zn nn vss vss sg13_lv_nmos w={split*it/5} l=1u ng={floor((split*it/5)/2e-6+0.5)}        ; matches XMLP
XMLNC nn vbnc zn vss sg13_lv_nmos w={2*split*it/5} l=0.5u ng={floor((2*split*it/5)/2e-6+0.5)}    ; matches XMLPC
XCP np vss cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}  ; square cmim, 1.5 fF/um2
XCN nn vss cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}  ; matches XCP

* LOW-PASS OUTPUTS
XMOP up np vss vss sg13_lv_nmos w={ratio*it/5} l=1u ng={floor((ratio*it/5)/2e-6+0.5)}        ; ratio M/ks of the split diode
XMOPC lp_p vbnc up vss sg13_lv_nmos w={2*ratio*it/5} l=0.5u ng={floor((2*ratio*it/5)/2e-6+0.5)}  ; cascode
XMON un nn vss vss sg13_lv_nmos w={ratio*it/5} l=1u ng={floor((ratio*it/5)/2e-6+0.5)}        ; matches XMOP
XMONC lp_n vbnc un vss sg13_lv_nmos w={2*ratio*it/5} l=0.5u ng={floor((2*ratio*it/5)/2e-6+0.5)}  ; matches XMOPC

* HIGH-PASS OUTPUTS, INPUT COPY MINUS DIODE COPY
XMHP vp dp vdd vdd sg13_lv_pmos w={ratio*it} l=1u ng={floor((ratio*it)/10e-6+0.5)}        ; ratio M of the input diode
XMHPC hp_p vbpc vp vdd sg13_lv_pmos w={ratio*it} l=0.5u ng={floor((ratio*it)/10e-6+0.5)}  ; cascode
XMHN vn dn vdd vdd sg13_lv_pmos w={ratio*it} l=1u ng={floor((ratio*it)/10e-6+0.5)}        ; matches XMHP
XMHNC hp_n vbpc vn vdd sg13_lv_pmos w={ratio*it} l=0.5u ng={floor((ratio*it)/10e-6+0.5)}  ; matches XMHPC
XMKP wp np vss vss sg13_lv_nmos w={ratio*it/5} l=1u ng={floor((ratio*it/5)/2e-6+0.5)}        ; removes the low-pass part, ratio M/ks
XMKPC hp_p vbnc wp vss sg13_lv_nmos w={2*ratio*it/5} l=0.5u ng={floor((2*ratio*it/5)/2e-6+0.5)}  ; cascode
XMKN wn nn vss vss sg13_lv_nmos w={ratio*it/5} l=1u ng={floor((ratio*it/5)/2e-6+0.5)}        ; matches XMKP
XMKNC hp_n vbnc wn vss sg13_lv_nmos w={2*ratio*it/5} l=0.5u ng={floor((2*ratio*it/5)/2e-6+0.5)}  ; matches XMKPC
.ends ppf_lhfd
