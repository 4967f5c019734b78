* beta, extracted
.subckt beta in out vdd vss
rextracted in out 2.1k
cparasitic out vss 1f
.ends
