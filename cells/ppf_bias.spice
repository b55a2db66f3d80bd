.subckt ppf_bias vdd vss iref1 iref2 iref3 trim0 trim1 trim2 trim3 trim4 mode

* CORE, PMOS DIODE SIDE
XMP1 top_a pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2  $ 10 uA a unit at 0.5 uA/um, low Vsg leaves room under pbias at ss_cold, two fingers keep the well tie in reach
XMP2 top_a pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2  $ second unit, 20 uA in the diode
XMP3 pbias pcas top_a vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ low-voltage cascode, short and wide for a small Vsd
XMN1 pbias ncas wide vss sg13_lv_nmos w=12u l=0.5u ng=3  $ cascode at 1.7 uA/um, low Vdsat; the wide side keeps under 0.1 V above the resistor's drop
XMN2 wide nbias resistor vss sg13_lv_nmos w=3.3u l=3.65u  $ gm unit at the split unit's length, so its gm/Id follows the split diodes of stages 1 and 2 over temperature
XMN3 wide nbias resistor vss sg13_lv_nmos w=3.3u l=3.65u  $ gm unit, six give K = 3
XMN4 wide nbias resistor vss sg13_lv_nmos w=3.3u l=3.65u  $ gm unit
XMN5 wide nbias resistor vss sg13_lv_nmos w=3.3u l=3.65u  $ gm unit
XMN6 wide nbias resistor vss sg13_lv_nmos w=3.3u l=3.65u  $ gm unit
XMN7 wide nbias resistor vss sg13_lv_nmos w=3.3u l=3.65u  $ gm unit
XR resistor trim_top vss rppd w=2u l=27.6u b=0  $ 3.6 kohm, with the string at code 17 the untrimmed 20 uA at typical

* POLE TRIM STRING
* R_bias = base + foot + (31 - code) units, binary-weighted segments of equal units shorted by the
* code's bits, so a higher code raises every pole. The switches sit at the low end, where the
* string is under 55 mV, so each sees the full supply as Vgs. A switch that is on, with its tap
* wiring, is f/(1 - f) of its segment, f = 10 %, so every code step is 0.9 U, and the switches'
* spread over the corners only narrows the range. The switches' sizes are set for the tap wiring
* of the drawn bias, which simulation does not see. The fixed unit at the foot keeps every switch
* off the vss rail, whose vias would outweigh the least switch.
XRT4A trim_top t4_1 vss rppd w=4u l=0.935u b=0
XRT4B t4_1 t4_2 vss rppd w=4u l=0.935u b=0
XRT4C t4_2 t4_3 vss rppd w=4u l=0.935u b=0
XRT4D t4_3 t4_4 vss rppd w=4u l=0.935u b=0
XRT4E t4_4 t4_5 vss rppd w=4u l=0.935u b=0
XRT4F t4_5 t4_6 vss rppd w=4u l=0.935u b=0
XRT4G t4_6 t4_7 vss rppd w=4u l=0.935u b=0
XRT4H t4_7 t4_8 vss rppd w=4u l=0.935u b=0
XRT4I t4_8 t4_9 vss rppd w=4u l=0.935u b=0
XRT4J t4_9 t4_10 vss rppd w=4u l=0.935u b=0
XRT4K t4_10 t4_11 vss rppd w=4u l=0.935u b=0
XRT4L t4_11 t4_12 vss rppd w=4u l=0.935u b=0
XRT4M t4_12 t4_13 vss rppd w=4u l=0.935u b=0
XRT4N t4_13 t4_14 vss rppd w=4u l=0.935u b=0
XRT4O t4_14 t4_15 vss rppd w=4u l=0.935u b=0
XRT4P t4_15 s3 vss rppd w=4u l=0.935u b=0
XRT3A s3 t3_1 vss rppd w=4u l=0.935u b=0
XRT3B t3_1 t3_2 vss rppd w=4u l=0.935u b=0
XRT3C t3_2 t3_3 vss rppd w=4u l=0.935u b=0
XRT3D t3_3 t3_4 vss rppd w=4u l=0.935u b=0
XRT3E t3_4 t3_5 vss rppd w=4u l=0.935u b=0
XRT3F t3_5 t3_6 vss rppd w=4u l=0.935u b=0
XRT3G t3_6 t3_7 vss rppd w=4u l=0.935u b=0
XRT3H t3_7 s2 vss rppd w=4u l=0.935u b=0
XRT2A s2 t2_1 vss rppd w=4u l=0.935u b=0
XRT2B t2_1 t2_2 vss rppd w=4u l=0.935u b=0
XRT2C t2_2 t2_3 vss rppd w=4u l=0.935u b=0
XRT2D t2_3 s1 vss rppd w=4u l=0.935u b=0
XRT1A s1 t1_1 vss rppd w=4u l=0.935u b=0
XRT1B t1_1 s0 vss rppd w=4u l=0.935u b=0
XRT0 s0 foot vss rppd w=4u l=0.935u b=0  $ trim unit U, 78 ohm, steps of 0.9 U span 0.82 to 1.23 of the reset poles
XMT4 trim_top trim4 s3 vss sg13_lv_nmos w=5.83u l=0.13u ng=2  $ 119 ohm on and 19.8 ohm of taps, f/(1 - f) of its 16 units; 3 % wider for its source 23 mV up
XMT3 s3 trim3 s2 vss sg13_lv_nmos w=11.49u l=0.13u ng=4  $ 59.5 and 8.2 ohm; 1.5 % wider for its source
XMT2 s2 trim2 s1 vss sg13_lv_nmos w=22.8u l=0.13u ng=8  $ 29.8 and 4.8 ohm
XMT1 s1 trim1 s0 vss sg13_lv_nmos w=45.28u l=0.13u ng=16  $ 14.9 and 2.6 ohm
XMT0 s0 trim0 foot vss sg13_lv_nmos w=104.71u l=0.13u ng=37  $ 6.4 and 2.3 ohm, 8.7 ohm in all
XRF foot vss vss rppd w=4u l=0.935u b=0  $ fixed unit, part of the base

* CORE, NMOS DIODE SIDE
XMP4 top_b pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2  $ same unit as the PMOS diode
XMP5 top_b pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2  $ second unit
XMP6 nbias pcas top_b vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ cascode holds the copy at the diode's Vsd
XMN10 nbias nbias vss vss sg13_lv_nmos w=3.3u l=3.65u  $ 10 uA a unit at 11 uA a square, between the split units' 16.6 and a density that leaves the wide side room at ss, 85 C, 1.08 V
XMN11 nbias nbias vss vss sg13_lv_nmos w=3.3u l=3.65u  $ second unit

* PMOS CASCODE BIAS
XMP7 pcas pcas vdd vdd sg13_lv_pmos w=1.1u l=0.5u  $ the cascodes' length, so its Vsg follows theirs over the corners; narrow for a Vsg about 0.2 V above theirs, the copies' Vsd
XMN12 pcas nbias vss vss sg13_lv_nmos w=3.3u l=3.65u  $ one gm unit, 10 uA

* NMOS CASCODE BIAS
* The wide side's drain sits at zc, a follower's source near threshold below nbias, which is near the
* gm units' overdrive above the resistor's drop at every corner and code. A replica that stacked a gm
* unit's Vgs under the cascode's followed the long units' threshold and left XMN1 36 mV in triode at
* ss_cold and code 31.
XMP8 ncas pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2  $ one unit, 10 uA; no cascode, since ncas sits too high for one at ss_cold
XMN13 ncas ncas zc vss sg13_lv_nmos w=2.1u l=0.5u  $ 2.9x XMN1's density, lifts the wide side about 40 mV above zc
XMFL vdd nbias zc vss sg13_lv_nmos w=60u l=4u ng=6  $ follower at about 0.7 uA a square, near its threshold
XRZ zc vss vss rppd w=1u l=48u b=0  $ about 12.5 kohm, sinks the follower and the replica; a gm unit here sat in triode at ff_hot

* START-UP
* The pull-up draws 0.3 to 0.5 uA for good. A capacitor kick is not used because a 1 ms supply ramp
* couples too little charge through it.
XMP10 start vss vdd vdd sg13_lv_pmos w=0.5u l=40u  $ long, keeps the standing current under 1 uA
XMN15 start nbias vss vss sg13_lv_nmos w=3.3u l=3.65u  $ one gm unit, outruns the pull-up by 20x once the core runs
XMN16 pbias start nbias vss sg13_lv_nmos w=2u l=0.5u  $ short, injects from pbias into nbias while start is high

* OUTPUTS
XMP11 top1 pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2  $ two units give 20 uA
XMP12 top1 pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2  $ second unit
XMP13 iref1 pcas top1 vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ cascode, keeps iref off the load voltage and the supply
XMP14 top2 pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2  $ two units give 20 uA
XMP15 top2 pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2  $ second unit
XMP16 iref2 pcas top2 vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ cascode, as for iref1
XMP17 top3 pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2  $ 10 uA
XMP18 top3 pbias vdd vdd sg13_lv_pmos w=10.76u l=2u ng=2  $ 5.6 uA, the fixed part is 0.78 of iref3 at rest
XMP19 iref3 pcas top3 vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ cascode, as for iref1

* HIGH-REJECTION MODE
* Each switched unit is a mirror device of the outputs' density with its own cascode. The cascode's
* gate is passed pcas to turn the unit on and pulled to vdd to turn it off, so no switch carries
* the reference current. With mode set, iref1 gains 0.30 and iref3 loses 0.22 of its rest value.
XMP20 top1m pbias vdd vdd sg13_lv_pmos w=12.06u l=2u  $ 6 uA, on in the mode; one finger carries about 3 % more a micron than the two-finger units
XMP21 iref1 gate1m top1m vdd sg13_lv_pmos w=5.9u l=0.5u  $ cascode at XMP13's density
XMP22 top3m pbias vdd vdd sg13_lv_pmos w=8.8u l=2u  $ 4.4 uA, on in the default mode; one finger carries about 3 % more a micron, and XMP18 1 %
XMP23 iref3 gate3m top3m vdd sg13_lv_pmos w=4.7u l=0.5u  $ cascode at XMP19's density
XMS1 mode_n mode vss vss sg13_lv_nmos w=0.5u l=0.13u  $ mode inverter
XMS2 mode_n mode vdd vdd sg13_lv_pmos w=1u l=0.13u  $ mode inverter
XMS3 pcas mode gate1m vss sg13_lv_nmos w=1u l=0.13u  $ passes pcas with mode set
XMS4 pcas mode_n gate1m vdd sg13_lv_pmos w=1u l=0.13u  $ passes pcas with mode set
XMS5 gate1m mode vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ turns the unit off in the default mode
XMS6 pcas mode_n gate3m vss sg13_lv_nmos w=1u l=0.13u  $ passes pcas in the default mode
XMS7 pcas mode gate3m vdd sg13_lv_pmos w=1u l=0.13u  $ passes pcas in the default mode
XMS8 gate3m mode_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ turns the unit off with mode set

.ends
