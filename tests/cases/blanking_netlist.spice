* two-level netlist for the blanking bench's device listing
.subckt top vdd vss sw en out
xinner vdd vss sw en out inner
.ends

.subckt inner vdd vss sw en out
XMpass sw mid pass vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1
+ ad='W*0.29' as='W*0.29'
XMinv out en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XCmid mid 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Rload out vss 1k
.ends
