* converter power stage for the bunzcd benches

* Low-side switch (the sensed one) and high-side switch with kit gate drivers.
* ls_on and hs_on are logic inputs at vin levels; the inductor sits in each deck.
.subckt power_stage vin pgnd sw ls_on hs_on
xlsdrv ls_on pgnd pgnd vin vin lsgate sky130_fd_sc_hd__buf_2
xhsdrv hs_on pgnd pgnd vin vin hsgate sky130_fd_sc_hd__inv_2
xlow sw lsgate pgnd pgnd sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=1 ad=58 as=58 pd=200.58 ps=200.58
xhigh sw hsgate vin vin sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=1 ad=116 as=116 pd=400.58 ps=400.58
.ends power_stage

* On-resistance probe: a copy of the low-side switch, fully on, carrying 10 mA
.subckt ron_probe vin pgnd drain
xdrv vin pgnd pgnd vin vin gate sky130_fd_sc_hd__buf_2
xcopy drain gate pgnd pgnd sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=1 ad=58 as=58 pd=200.58 ps=200.58
iprobe vin drain 10m
.ends ron_probe

* Digital input through a kit buffer
.subckt logic_in vdd vss source pin
xbuf source vss vss vdd vdd pin sky130_fd_sc_hd__buf_2
.ends logic_in

* Flag load: a kit inverter and 20 fF
.subckt flag_load vdd vss zc zcb
xinv zc vss vss vdd vdd zcb sky130_fd_sc_hd__inv_1
cwire zc vss 20f
.ends flag_load
