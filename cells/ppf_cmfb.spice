.subckt ppf_cmfb vdd vss sense vcm ctl vbn
+ itail=40u  ; tail current
+ cc=4p      ; compensation at the sense node
+ rz=1k      ; zero of the compensation

* ERROR PAIR
XMA da sense tail vss sg13_lv_nmos w={itail/4} l=0.5u ng={floor((itail/4)/5e-6+0.5)}   ; 2 uA/um at balance, gm/Id near 17
XMB ctl vcm tail vss sg13_lv_nmos w={itail/4} l=0.5u ng={floor((itail/4)/5e-6+0.5)}    ; matches XMA
XMT tail vbn vss vss sg13_lv_nmos w={itail} l=2u ng={floor(itail/5e-6+0.5)}        ; 1 uA/um at L2, copy of the stage reference

* LOADS
XMLA da da vdd vdd sg13_lv_pmos w={itail} l=1u ng={floor(itail/10e-6+0.5)}        ; balances XMLB
XMLB ctl ctl vdd vdd sg13_lv_pmos w={itail} l=1u ng={floor(itail/10e-6+0.5)}      ; 0.5 uA/um at L1, low Vdsat for the output CM sources

* COMPENSATION
XRZ sense zc vss rppd w=2u l={2e-6*rz/260} b=0          ; zero near the unity-gain frequency, lifts the margin by about 15 deg
XCC zc vss cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}  ; dominant pole with the high-impedance output CM node
.ends ppf_cmfb
