ppf_bias start-up from zero on a 1 ms supply ramp
.param code=17

* SUPPLY
vdd vdd 0 pwl(0 0 1m {vdd})

* POLE TRIM CODE, STATIC
.include $ROOT/benches/trim_code.inc

* BIAS AND STAGE LOADS
xbias vdd 0 iref1 iref2 iref3 trim0 trim1 trim2 trim3 trim4 ppf_bias
vsense1 iref1 load1 0
vsense2 iref2 load2 0
vsense3 iref3 load3 0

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

* Every node starts at 0 V (uic, no operating point), so the core must leave its zero-current state on its own.
.tran 1u 1.2m 0 2u uic

.control
set num_threads=1
save i(vsense1) i(vsense2) i(vsense3)
run
meas tran iref1_a find i(vsense1) at=1.19m
meas tran iref2_a find i(vsense2) at=1.19m
meas tran iref3_a find i(vsense3) at=1.19m
let iref1_ua = iref1_a*1e6
let iref2_ua = iref2_a*1e6
let iref3_ua = iref3_a*1e6
let ibias_ua = min(iref1_ua, min(iref2_ua, iref3_ua))
print iref1_ua iref2_ua iref3_ua
print ibias_ua
.endc

.end
