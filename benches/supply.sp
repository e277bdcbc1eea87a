* bunzcd supply current: blanked, then sensing with the flag low and high
.include ../spice/bunzcd.spice
.include power_stage.spice

* detector supply apart from the bench logic, so only the detector is measured
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbench vbench 0 {vdd}
vinput vin 0 {vdd}

* blanked with the high side on (0 to 10 us), then the low side on at -15 mV (10 to 20 us) and +15 mV (20 to 30 us)
vhs hssrc 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
vls lssrc 0 pwl(0 0 10.02u 0 10.022u {vdd})
vblk blanksrc 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0)
voutput outsrc 0 pwl(0 {vdd} 10u {vdd} 10.01u -15m 20u -15m 20.2u 15m)
xhs vbench 0 hssrc hs_on logic_in
xls vbench 0 lssrc ls_on logic_in
xpower vin 0 drain ls_on hs_on power_stage
lind drain vout 1u
routput vout outsrc 0.1

rsense drain sw 1
rsensegnd swgnd 0 1
rground vss 0 1

xdut vdd vss sw swgnd en blank trim4 trim3 trim2 trim1 trim0 zc bunzcd
xload vbench 0 zc zcb flag_load
ven ensrc 0 pwl(0 0 100n 0 102n {vdd})
xen vbench 0 ensrc en logic_in
xblank vbench 0 blanksrc blank logic_in
vhigh high 0 {vdd}
xt4 vbench 0 0 trim4 logic_in
xt3 vbench 0 high trim3 logic_in
xt2 vbench 0 high trim2 logic_in
xt1 vbench 0 0 trim1 logic_in
xt0 vbench 0 high trim0 logic_in

.control
set num_threads=1

save i(vsupply) v(zc) v(sw)
tran 2n 30u 0 10n
let idd = -i(vsupply) * 1e6
meas tran blanked avg idd from=4u to=10u
meas tran flaglow avg idd from=14u to=20u
meas tran flaghigh avg idd from=24u to=30u
meas tran zclow avg v(zc) from=14u to=20u
meas tran zchigh avg v(zc) from=24u to=30u
let largest = max(blanked, max(flaglow, flaghigh))
let swlow = vecmin(v(sw))
let swhigh = vecmax(v(sw))
echo "idd_blanked_ua = $&blanked"
echo "idd_flag_low_ua = $&flaglow"
echo "idd_flag_high_ua = $&flaghigh"
echo "zc_low_v = $&zclow"
echo "zc_high_v = $&zchigh"
echo "sw_min_v = $&swlow"
echo "sw_max_v = $&swhigh"
echo "idd_ua = $&largest"
.endc
.end
