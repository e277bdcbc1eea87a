* bunzcd converter record: DCM non-inverting buck-boost with the detector model

* wind harvester after its rectifier, and the input capacitor
vharvest harvest 0 dc 1.0
rharvest harvest vin 100k
cinput vin 0 10u ic=@vin_start@

* four switches with their body diodes; sw1 is the sensed node (S2)
* each switch's conductance moves on a log scale from 1 nS to 1/ron as its gate crosses 0.9 V
.param ron=@ron@
.func conducts(gate) {1n * exp(ln(1g / ron) * 0.5 * (1 + tanh((gate - 0.9) / 0.2)))}
bs1 vin sw1 i = v(vin, sw1) * conducts(v(energize))
bs2 sw1 0 i = v(sw1) * conducts(v(deliver))
bs3 sw2 0 i = v(sw2) * conducts(v(energize))
bs4 vdeliver sw2 i = v(vdeliver, sw2) * conducts(v(deliver))
dbody1 sw1 vin body
dbody2 0 sw1 body
dbody3 0 sw2 body
dbody4 sw2 vdeliver body
.model body d is=1e-12 n=1.1 rs=0.5 cjo=5p

* inductor with its winding resistance; vinductor carries the inductor current
vinductor sw1 coil 0
linductor coil winding 1m
rwinding winding sw2 @winding@

* switch-node capacitance and snubbers, which damp the DCM ringing within a few us
cnode1 sw1 0 10p
cnode2 sw2 0 10p
rsnubber1 sw1 snubber1 5.6k
csnubber1 snubber1 0 47p
rsnubber2 sw2 snubber2 5.6k
csnubber2 snubber2 0 47p

* storage capacitor with the node's sleep load; vstore carries the delivered current
vstore vdeliver vout 0
cstore vout 0 1m ic=@vout_start@
rsleep vout 0 2.5meg

* detector on the sensed switch with its own supply, or nothing in the timer's runs
vdetector vdd 0 dc @vdd@
@detector@

* Controller: energize, then deliver from the set edge until the reset. The set and the timer's reset are
* 1 us pulses with 100 ns edges centred on their times, because with steps of up to 1 ms the solver merged
* the breakpoints of 2 ns edges and stepped over a whole 100 ns pulse.
venergize energize 0 pulse(0 1.8 0 2n 2n @on_time@ @period@)
vset setsrc 0 pulse(0 1.8 @set_start@ 100n 100n 1u @period@)
@reset_source@
vone onesrc 0 dc 1.8
vzero zerosrc 0 dc 0
aset [setsrc onesrc zerosrc @reset_node@] [set_d one_d zero_d reset_d] sense
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
alatch one_d set_d zero_d reset_d deliver_d deliver_bar_d latch
.model latch d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)

* gate drive with its stated delay, and blank around the on-time of S2 and S4
agate deliver_d gate_d gate_delay
.model gate_delay d_buffer(rise_delay=@gate_delay@ fall_delay=@gate_delay@)
ablank deliver_d blank_d blank_timing
.model blank_timing d_inverter(rise_delay=1n fall_delay=@blank_delay@)
agatedrive [gate_d] [deliver] gate_drive
.model gate_drive dac_bridge(out_low=0 out_high=1.8 out_undef=0 t_rise=2n t_fall=2n)
ablankdrive [blank_d] [blank] logic_drive
.model logic_drive dac_bridge(out_low=0 out_high=@vdd@ out_undef=@vdd@ t_rise=2n t_fall=2n)

* en rises one wake-up time before the set edge on a pulse like the set's, which overlaps the gate drive,
* and the gate drive holds it until S2 and S4 turn off after the flag
vwake wake 0 pulse(0 1.8 @wake_start@ 100n 100n @wake_width@ @period@)
ben en 0 v = @vdd@ * max(on(v(wake)), on(v(deliver)))

* integrators: 1 V is 1 nC or 1 us since the start; smooth gates, since a step in a capacitor's
* current makes the timestep control fail, and no product with v(vout), which did the same
.func on(gate) {0.5 * (1 + tanh((gate - 0.9) / 0.1))}
bforward 0 forward i = max(i(vinductor), 0) * on(v(deliver))
bforward_time 0 forward_time i = 0.5 * (1 + tanh(i(vinductor) / 1u)) * on(v(deliver))
breverse 0 reverse i = max(-i(vinductor), 0) * on(v(deliver))
bundelivered 0 undelivered i = max(i(vinductor), 0) * (1 - on(v(deliver))) * on(v(tail))
bstored 0 stored i = i(vstore)
bsupplied 0 supplied i = -i(vdetector)
benabled 0 enabled i = -i(vdetector) * on(v(en))
bsensing 0 sensing i = -i(vdetector) * on(v(deliver))
cforward forward 0 1n
cforward_time forward_time 0 1u
creverse reverse 0 1n
cundelivered undelivered 0 1n
cstored stored 0 1n
csupplied supplied 0 1n
cenabled enabled 0 1n
csensing sensing 0 1n
.ic v(forward)=0 v(forward_time)=0 v(reverse)=0 v(undelivered)=0 v(stored)=0 v(supplied)=0 v(enabled)=0 v(sensing)=0

* tail: the first @tail_ns@ ns after the turn-off command, which hold the first forward lobe and none of the ringing
atailstart deliver_d tail_late_d tail_delay
.model tail_delay d_buffer(rise_delay=@tail_delay@ fall_delay=@tail_delay@)
atail [blank_d tail_late_d] tail_d tail_gate
.model tail_gate d_and(rise_delay=1p fall_delay=1p)
atailout [tail_d] [tail] gate_drive

.control
pre_osdi @osdi@
set num_threads=1
option reltol=1e-4
option temp=@temp@
save v(forward) v(forward_time) v(reverse) v(undelivered) v(stored) v(supplied) v(enabled) v(sensing) v(vout) v(vin)
tran @period@ @stop@ 0 @max_step@ uic
linearize
set wr_singlescale
set wr_vecnames
wrdata @table@ v(forward) v(forward_time) v(reverse) v(undelivered) v(stored) v(supplied) v(enabled) v(sensing) v(vout) v(vin)
.endc
.end
