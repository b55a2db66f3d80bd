.include ppf_lhfd.spice
.include ppf_cmfb.spice

.subckt ppf_stage vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn vcm iref cm_sense cm_in
+ rs=6k      ; source-to-source degeneration
+ cs=2p      ; split capacitor
+ rl=4k      ; load to the CM-sense star
+ icm=20u    ; CMFB share of each output source
+ cc=4p      ; CM loop compensation

* REFERENCE DIODE
XMR1 iref iref vss vss sg13_lv_nmos w=5u l=2u ng=1    ; 1 uA/um at L2, sets every tail
XMR2 iref iref vss vss sg13_lv_nmos w=5u l=2u ng=1    ; unit of XMR1
XMR3 iref iref vss vss sg13_lv_nmos w=5u l=2u ng=1    ; unit of XMR1
XMR4 iref iref vss vss sg13_lv_nmos w=5u l=2u ng=1    ; unit of XMR1

* PMOS REFERENCE
XMBS vbp iref vss vss sg13_lv_nmos w=10u l=2u ng=2    ; 10 uA sink
XMBP vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1      ; 1 uA/um, like the mirrors

* NMOS CASCODE BIAS
* The cascode sources sit at a split-unit replica's Vgs less the Vgs of a wide follower near its
* threshold, that is near the split units' Vdsat plus a few tens of mV at every corner and code. A
* divider on the replica plus a drop on a resistor rose in proportion to the current, faster than
* Vdsat, and left the copies' cascodes 77 mV inside triode at ff_hot and code 31.
XMCP vbnc vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1     ; 10 uA source
XMCN vbnc vbnc zc vss sg13_lv_nmos w=20u l=0.35u ng=10 ; replica of the NMOS cascodes at 0.5 uA/um, short for a small delay in the copies
XMRS rs vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2      ; 20 uA, two split units' current
XMRSC rc vbpc rs vdd sg13_lv_pmos w=20u l=0.5u ng=2   ; cascode, so that the replica's current does not follow vdd
XMRD rc rc vss vss sg13_lv_nmos w=4.4u l=3.65u ng=2   ; two split units at their density, rc is the split node's Vgs
XMFL vdd rc zc vss sg13_lv_nmos w=60u l=4u ng=6        ; 10 uA follower at 0.67 uA a square, its Vgs near threshold sets zc below rc
XMZ zc iref vss vss sg13_lv_nmos w=20u l=2u ng=4       ; 20 uA sink at tail density, 10 uA of it from XMCN

* PMOS CASCODE BIAS
* The mirror drains sit at the replica's Vsg less a cascode's, which follows the mirrors' Vdsat over
* the corners. A drop on a resistor grew twice as fast as Vdsat from ss_cold to ff_hot.
XMCS vbpc iref vss vss sg13_lv_nmos w=10u l=2u ng=2   ; 10 uA sink
XMCQ vbpc vbpc vdd vdd sg13_lv_pmos w=0.69u l=0.3u ng=1 ; short, so its Vsg tracks the cascodes' best

* OUTPUT SOURCE REFERENCE
XMOS xs iref vss vss sg13_lv_nmos w=20u l=2u ng=4     ; 20 uA sink, tail density
XMOSC vbpo vbnc xs vss sg13_lv_nmos w=20u l=0.35u ng=10 ; cascode holds xs near the tails' drain voltage
XMOD xo vbpo vdd vdd sg13_lv_pmos w=20u l=1u ng=2       ; 1 uA/um at L1, low-voltage cascode diode
XMODC vbpo vbpc xo vdd sg13_lv_pmos w=20u l=0.5u ng=2    ; cascode

* LHF BLOCKS
XI vdd vss in_ip in_in out_in out_ip out_qn out_qp iref vbnc vbpc ppf_lhfd rs={rs} cs={cs}
XQ vdd vss in_qp in_qn out_qn out_qp out_ip out_in iref vbnc vbpc ppf_lhfd rs={rs} cs={cs}

* OUTPUT SOURCES
XMF1 f1 vbpo vdd vdd sg13_lv_pmos w={50u-icm} l=1u ng={floor((50u-icm)/10e-6+0.5)}        ; fixed share of the 50 uA output, 1 uA/um
XMF1C out_ip vbpc f1 vdd sg13_lv_pmos w={50u-icm} l=0.5u ng={floor((50u-icm)/10e-6+0.5)}  ; cascode
XMF2 f2 vbpo vdd vdd sg13_lv_pmos w={50u-icm} l=1u ng={floor((50u-icm)/10e-6+0.5)}        ; matches XMF1
XMF2C out_in vbpc f2 vdd sg13_lv_pmos w={50u-icm} l=0.5u ng={floor((50u-icm)/10e-6+0.5)}  ; matches XMF1C
XMF3 f3 vbpo vdd vdd sg13_lv_pmos w={50u-icm} l=1u ng={floor((50u-icm)/10e-6+0.5)}        ; matches XMF1
XMF3C out_qp vbpc f3 vdd sg13_lv_pmos w={50u-icm} l=0.5u ng={floor((50u-icm)/10e-6+0.5)}  ; matches XMF1C
XMF4 f4 vbpo vdd vdd sg13_lv_pmos w={50u-icm} l=1u ng={floor((50u-icm)/10e-6+0.5)}        ; matches XMF1
XMF4C out_qn vbpc f4 vdd sg13_lv_pmos w={50u-icm} l=0.5u ng={floor((50u-icm)/10e-6+0.5)}  ; matches XMF1C
XMG1 g1 ctl vdd vdd sg13_lv_pmos w={2*icm} l=1u ng={floor((icm)/5e-6+0.5)}                    ; CMFB share at 0.5 uA/um, copy of the CMFB load
XMG1C out_ip vbpc g1 vdd sg13_lv_pmos w={icm} l=0.5u ng={floor((icm)/10e-6+0.5)}             ; cascode
XMG2 g2 ctl vdd vdd sg13_lv_pmos w={2*icm} l=1u ng={floor((icm)/5e-6+0.5)}                    ; matches XMG1
XMG2C out_in vbpc g2 vdd sg13_lv_pmos w={icm} l=0.5u ng={floor((icm)/10e-6+0.5)}             ; matches XMG1C
XMG3 g3 ctl vdd vdd sg13_lv_pmos w={2*icm} l=1u ng={floor((icm)/5e-6+0.5)}                    ; matches XMG1
XMG3C out_qp vbpc g3 vdd sg13_lv_pmos w={icm} l=0.5u ng={floor((icm)/10e-6+0.5)}             ; matches XMG1C
XMG4 g4 ctl vdd vdd sg13_lv_pmos w={2*icm} l=1u ng={floor((icm)/5e-6+0.5)}                    ; matches XMG1
XMG4C out_qn vbpc g4 vdd sg13_lv_pmos w={icm} l=0.5u ng={floor((icm)/10e-6+0.5)}             ; matches XMG1C

* LOADS TO THE STAR
XRL1 out_ip cm_sense vss rppd w=2u l={2e-6*rl/260} b=0   ; sets the LP gain with M and rs
XRL2 out_in cm_sense vss rppd w=2u l={2e-6*rl/260} b=0   ; matches XRL1
XRL3 out_qp cm_sense vss rppd w=2u l={2e-6*rl/260} b=0   ; matches XRL1
XRL4 out_qn cm_sense vss rppd w=2u l={2e-6*rl/260} b=0   ; matches XRL1

* COMMON-MODE LOOP
XCM vdd vss cm_in vcm ctl iref ppf_cmfb itail=40u cc={cc}
.ends ppf_stage
