* bunzcd converter record: delivery timer delay cell over one converter cycle
.include @header@
.include @cells@

* the cell's whole supply, driver and inverters included, runs through vsupply
vsupply vdd 0 dc @vdd@

* controller latch: the start command sets it and the cell's output clears it at half the supply
vstart startsrc 0 pulse(0 1.8 1u 2n 2n 100n 1)
asense [startsrc donebar] [start_d done_d] sense
.model sense adc_bridge(in_low=@half@ in_high=@half@ rise_delay=1p fall_delay=1p)
vone onesrc 0 dc 1.8
vzero zerosrc 0 dc 0
alevels [onesrc zerosrc] [one_d zero_d] sense
alatch one_d start_d zero_d done_d run_d run_bar_d latch
.model latch d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
adrive [run_d] [run] drive
.model drive dac_bridge(out_low=0 out_high=@vdd@ out_undef=0 t_rise=2n t_fall=2n)
xdriver run 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

* 1.25 Mohm of res_high_po into 5 pF of MIM, about 4 us to the inverter's trip at tt
xtimer start ramp 0 sky130_fd_pr__res_high_po_0p69 l=2700
xhold ramp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xsense ramp 0 0 vdd vdd done sky130_fd_sc_hd__inv_1
xoutput done 0 0 vdd vdd donebar sky130_fd_sc_hd__inv_1
cwire donebar 0 5f

* Trapezoidal integration rings point to point on the supply current, so the charge is taken with Gear.
.option method=gear

.control
set num_threads=1
save v(start) v(donebar) v(ramp) i(vsupply)
tran 2n @window@ 0 10n
meas tran delay trig v(start) val=@half@ rise=1 targ v(donebar) val=@half@ rise=1
meas tran returned when v(ramp)=0.01 fall=1
let supplied = -i(vsupply)
meas tran active integ supplied from=0 to=@window@
meas tran idle avg supplied from=@idle_from@ to=@window@
echo "delay_s = $&delay"
echo "returned_s = $&returned"
echo "active_c = $&active"
echo "idle_a = $&idle"
.endc
.end
