* skiaz_core: signal and reference halves of the auto-zeroed chain
.subckt skiaz_core inp vref y2s y2r in inb ref refb az1 az1b az2 az2b en enb vdd vss
.include skiaz_half.spice

xs inp vref y2s in inb ref refb az1 az1b az2 az2b en enb vdd vss skiaz_half
xr vref vref y2r in inb ref refb az1 az1b az2 az2b en enb vdd vss skiaz_half
.ends skiaz_core
