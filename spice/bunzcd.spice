* bunzcd zero-current detector, top level
* every cell below comes from the netlists that signoff supplies, the frontend from its extraction

.subckt bunzcd vdd vss sw swgnd en blank trim[4] trim[3] trim[2] trim[1] trim[0] zc

* reference
xbias vdd vss en pbias bias

* input switches, park and hold timing
xblanking vdd vss en blank sw swgnd xs xr park hold blanking

* common-gate stage and trim DAC
xfrontend vdd vss pbias xs xr trim[4] trim[3] trim[2] trim[1] trim[0] park d1 dr frontend

* comparator and output
xgain2 vdd vss pbias d1 dr hold zc gain2

.ends bunzcd
