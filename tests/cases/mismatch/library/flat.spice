.subckt flat vdd vss in out
+ cs=1p  ; split capacitor

* MIRROR
XM1 a a vss vss sg13_lv_nmos w=2u l=1u ng=1   ; unit
XM2 out a vss vss sg13_lv_nmos
+ w=2u l=1u
* comment between a device and its continuation
+ ng=1 mm_ok=1   $ copy, kept noisy by hand
XP1 a in vdd vdd sg13_lv_pmos w={2*1u} l=1u
XR1 out vss vss rppd w=2u l=20u b=0
XC1 out vss cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}
XW1 out vss cparasitic c=10f
.ends flat
