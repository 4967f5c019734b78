* leaf cells of the joined netlist tests
.subckt alpha a b vdd vss
ralpha a b 1k
.ends
.subckt beta in out
+ vdd vss
rschematic in out 2k
.ends
.subckt gamma a vss
rgamma a vss 3k
.ends
