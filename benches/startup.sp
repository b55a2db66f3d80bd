ppf_bias start-up from zero on a 1 ms supply ramp and from its zero-current state with the supply up

* SUPPLIES
* vdd ramps from 0 V, held sits at the full supply from the start
vdd vdd 0 pwl(0 0 1m {vdd})
vheld held 0 {vdd}

* POLE TRIM CODE, STATIC
.include $ROOT/benches/trim_code.inc
eheld0 htrim0 0 held 0 {code - 2*floor(code/2)}
eheld1 htrim1 0 held 0 {floor(code/2) - 2*floor(code/4)}
eheld2 htrim2 0 held 0 {floor(code/4) - 2*floor(code/8)}
eheld3 htrim3 0 held 0 {floor(code/8) - 2*floor(code/16)}
eheld4 htrim4 0 held 0 {floor(code/16) - 2*floor(code/32)}
ehmode hmode 0 held 0 {mode}

* STAGE LOADS
* each stage's reference diode, four units of its own
.subckt stage_loads load1 load2 load3
xload1a load1 load1 0 0 sg13_lv_nmos w=5u l=2u
xload1b load1 load1 0 0 sg13_lv_nmos w=5u l=2u
xload1c load1 load1 0 0 sg13_lv_nmos w=5u l=2u
xload1d load1 load1 0 0 sg13_lv_nmos w=5u l=2u
xload2a load2 load2 0 0 sg13_lv_nmos w=5u l=2u
xload2b load2 load2 0 0 sg13_lv_nmos w=5u l=2u
xload2c load2 load2 0 0 sg13_lv_nmos w=5u l=2u
xload2d load2 load2 0 0 sg13_lv_nmos w=5u l=2u
xload3a load3 load3 0 0 sg13_lv_nmos w=5u l=2u
xload3b load3 load3 0 0 sg13_lv_nmos w=5u l=2u
xload3c load3 load3 0 0 sg13_lv_nmos w=5u l=2u
xload3d load3 load3 0 0 sg13_lv_nmos w=5u l=2u
.ends

* RAMP CASE
xbias vdd 0 iref1 iref2 iref3 trim0 trim1 trim2 trim3 trim4 mode ppf_bias
vsense1 iref1 load1 0
vsense2 iref2 load2 0
vsense3 iref3 load3 0
xloads load1 load2 load3 stage_loads

* ZERO-CURRENT CASE
* The operating point holds the core's gates where a core with no current leaves them, so the
* rest of the bias, the start-up node included, starts from that state at the full supply. Only
* the start-up injector or leakage can leave it.
xheld held 0 href1 href2 href3 htrim0 htrim1 htrim2 htrim3 htrim4 hmode ppf_bias
vhsense1 href1 hload1 0
vhsense2 href2 hload2 0
vhsense3 href3 hload3 0
xhloads hload1 hload2 hload3 stage_loads
.ic v(xheld.pbias)={vdd} v(xheld.pcas)={vdd} v(xheld.nbias)=0 v(xheld.ncas)=0

* The ramp starts at 0 V, so the operating point leaves every node of the ramped bias at 0 V and
* its core must leave the zero-current state on its own. uic is not used because ngspice then
* drops the .ic values on nodes that only the kit's MOS models touch.
* A step of at most 0.5 us: with 2 us the ramp at ss_cold stopped on "timestep too small" at
* pbias in a few of 40 runs nudged by a fraction of a degree.
.tran 1u 1.2m 0 0.5u

.control
set num_threads=1
save i(vsense1) i(vsense2) i(vsense3) i(vhsense1) i(vhsense2) i(vhsense3)
run
meas tran iref1_a find i(vsense1) at=1.19m
meas tran iref2_a find i(vsense2) at=1.19m
meas tran iref3_a find i(vsense3) at=1.19m
meas tran href1_a find i(vhsense1) at=1.19m
meas tran href2_a find i(vhsense2) at=1.19m
meas tran href3_a find i(vhsense3) at=1.19m
let ramp_ua = min(iref1_a, min(iref2_a, iref3_a))*1e6
let held_ua = min(href1_a, min(href2_a, href3_a))*1e6
let ibias_ua = min(ramp_ua, held_ua)
print ramp_ua held_ua
print ibias_ua
.endc

.end
