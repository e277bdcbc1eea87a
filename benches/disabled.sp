* bunzcd disabled supply current at codes 00000, 01101 and 11111 with blank high and low
.include ../spice/bunzcd.spice
.include power_stage.spice

* bench logic and power stage on their own supplies; low side on at +15 mV
vbench vbench 0 {vdd}
vinput vin 0 {vdd}
vhs hssrc 0 0
vls lssrc 0 {vdd}
voutput outsrc 0 15m
xhs vbench 0 hssrc hs_on logic_in
xls vbench 0 lssrc ls_on logic_in
xpower vin 0 drain ls_on hs_on power_stage
lind drain vout 1u
routput vout outsrc 0.1

rsense drain sw 1
rsensegnd swgnd 0 1
rground vss 0 1

* code 01101 for the middle cases
vhigh high 0 {vdd}
xt4 vbench 0 0 trim4 logic_in
xt3 vbench 0 high trim3 logic_in
xt2 vbench 0 high trim2 logic_in
xt1 vbench 0 0 trim1 logic_in
xt0 vbench 0 high trim0 logic_in

* Six detectors on the same sense lines, each on its own supply, at codes 00000, 01101 and 11111
* with blank high and low. They run from 0.1 to 5 us and are disabled after, so that the disabled
* state is reached from a running one.
voff offsrc 0 pwl(0 0 100n 0 102n {vdd} 5u {vdd} 5.002u 0)
xenoff vbench 0 offsrc enoff logic_in
xlow vbench 0 0 low logic_in
xhigh vbench 0 high hi logic_in

vsupply00h supply00h 0 {vdd}
rsupply00h supply00h vdd00h 1
xoff00h vdd00h vss sw swgnd enoff hi low low low low low zc00h bunzcd
xload00h vbench 0 zc00h zcb00h flag_load
vsupply00l supply00l 0 {vdd}
rsupply00l supply00l vdd00l 1
xoff00l vdd00l vss sw swgnd enoff low low low low low low zc00l bunzcd
xload00l vbench 0 zc00l zcb00l flag_load
vsupply13h supply13h 0 {vdd}
rsupply13h supply13h vdd13h 1
xoff13h vdd13h vss sw swgnd enoff hi trim4 trim3 trim2 trim1 trim0 zc13h bunzcd
xload13h vbench 0 zc13h zcb13h flag_load
vsupply13l supply13l 0 {vdd}
rsupply13l supply13l vdd13l 1
xoff13l vdd13l vss sw swgnd enoff low trim4 trim3 trim2 trim1 trim0 zc13l bunzcd
xload13l vbench 0 zc13l zcb13l flag_load
vsupply31h supply31h 0 {vdd}
rsupply31h supply31h vdd31h 1
xoff31h vdd31h vss sw swgnd enoff hi hi hi hi hi hi zc31h bunzcd
xload31h vbench 0 zc31h zcb31h flag_load
vsupply31l supply31l 0 {vdd}
rsupply31l supply31l vdd31l 1
xoff31l vdd31l vss sw swgnd enoff low hi hi hi hi hi zc31l bunzcd
xload31l vbench 0 zc31l zcb31l flag_load

.control
set num_threads=1

* gmin's 1 pS across every reverse-biased junction adds about 0.17 nA a detector at tt, several
* times its leakage, so the simulator's floor is lowered to 1 fS
option gmin=1e-15

* Leakage settles over milliseconds at tt, so the two last milliseconds are compared to show it settled
save i(vsupply00h) i(vsupply00l) i(vsupply13h) i(vsupply13l) i(vsupply31h) i(vsupply31l)
+ v(zc00h) v(zc00l) v(zc13h) v(zc13l) v(zc31h) v(zc31l)
tran 10n 6m 0 50u
let worst = 0
let drift = 0
let zcoff = 0
foreach case 00h 00l 13h 13l 31h 31l
  let idd$case = -i(vsupply$case) * 1e9
  meas tran early$case avg idd$case from=4m to=5m
  meas tran late$case avg idd$case from=5m to=6m
  meas tran zcmax$case max v(zc$case) from=6u to=6m
  let early = early$case
  let late = late$case
  let zcmax = zcmax$case
  echo "idd_disabled_{$case}_na = $&late"
  let worst = max(worst, late)
  let drift = max(drift, abs(late - early))
  let zcoff = max(zcoff, zcmax)
end
echo "idd_disabled_drift_na = $&drift"
echo "zc_disabled_max_v = $&zcoff"
echo "idd_disabled_na = $&worst"
.endc
.end
