.subckt ppf_bias vdd vss iref1 iref2 iref3
+ rscale=1  ; scale of R_bias, the hook for the pole trim

* CORE, PMOS DIODE SIDE
XMP1 top_a pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ 10 uA a unit at 0.5 uA/um, low Vsg leaves room under pbias at ss_cold
XMP2 top_a pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ second unit, 20 uA in the diode
XMP3 pbias pcas top_a vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ low-voltage cascode, short and wide for a small Vsd
XMN1 pbias ncas wide vss sg13_lv_nmos w=8u l=0.5u ng=2  $ 4x the replica cascode's density, wide side drain 0.09 V under nbias
XMN2 wide nbias resistor vss sg13_lv_nmos w=2u l=1u  $ gm unit, K = 4 gives eight
XMN3 wide nbias resistor vss sg13_lv_nmos w=2u l=1u  $ gm unit
XMN4 wide nbias resistor vss sg13_lv_nmos w=2u l=1u  $ gm unit
XMN5 wide nbias resistor vss sg13_lv_nmos w=2u l=1u  $ gm unit
XMN6 wide nbias resistor vss sg13_lv_nmos w=2u l=1u  $ gm unit
XMN7 wide nbias resistor vss sg13_lv_nmos w=2u l=1u  $ gm unit
XMN8 wide nbias resistor vss sg13_lv_nmos w=2u l=1u  $ gm unit
XMN9 wide nbias resistor vss sg13_lv_nmos w=2u l=1u  $ gm unit
XR resistor vss vss rppd w=2u l={33.7u*rscale} b=0  $ 4.39 kohm, 20 uA at typical

* CORE, NMOS DIODE SIDE
XMP4 top_b pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ same unit as the PMOS diode
XMP5 top_b pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ second unit
XMP6 nbias pcas top_b vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ cascode holds the copy at the diode's Vsd
XMN10 nbias nbias vss vss sg13_lv_nmos w=2u l=1u  $ 10 uA a unit, 5 uA/um, same as the split diode
XMN11 nbias nbias vss vss sg13_lv_nmos w=2u l=1u  $ second unit

* PMOS CASCODE BIAS
XMP7 pcas pcas vdd vdd sg13_lv_pmos w=8u l=4u  $ narrow and long for a Vsg 0.2 V above the cascodes', which sets the copies' Vsd
XMN12 pcas nbias vss vss sg13_lv_nmos w=2u l=1u  $ one gm unit, 10 uA

* NMOS CASCODE BIAS
* The replica diode runs at the core diode's density, so ncas follows nbias over the corners and the
* wide side's Vds stays close to the diode's. A cascode bias that does not track nbias moves gm*R by
* about 8 % at ss_cold through the DIBL of the wide side.
XMP8 ncas pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ one unit, 10 uA; no cascode, since ncas sits too high for one at ss_cold
XMN13 ncas ncas replica vss sg13_lv_nmos w=16u l=0.5u ng=4  $ a quarter of the core cascode's density
XMN14 replica replica vss vss sg13_lv_nmos w=2u l=1u  $ one gm unit at 10 uA, sits at nbias

* START-UP
* The pull-up draws 0.3 to 0.5 uA for good. A capacitor kick is not used because a 1 ms supply ramp
* couples too little charge through it.
XMP10 start vss vdd vdd sg13_lv_pmos w=0.5u l=40u  $ long, keeps the standing current under 1 uA
XMN15 start nbias vss vss sg13_lv_nmos w=2u l=1u  $ one gm unit, outruns the pull-up by 20x once the core runs
XMN16 pbias start nbias vss sg13_lv_nmos w=2u l=0.5u  $ short, injects from pbias into nbias while start is high

* OUTPUTS
XMP11 top1 pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ two units give 20 uA
XMP12 top1 pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ second unit
XMP13 iref1 pcas top1 vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ cascode, keeps iref off the load voltage and the supply
XMP14 top2 pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ two units give 20 uA
XMP15 top2 pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ second unit
XMP16 iref2 pcas top2 vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ cascode, as for iref1
XMP17 top3 pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ two units give 20 uA
XMP18 top3 pbias vdd vdd sg13_lv_pmos w=20u l=2u  $ second unit
XMP19 iref3 pcas top3 vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ cascode, as for iref1

.ends
