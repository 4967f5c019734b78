* PFD stand-in: second pulse pair UP 350 ps and DN 200 ps at mid-supply, first pair 500 ps
.param overlap=200p
vpfd vpfd 0 dc 1.8
vup  pup  0 pwl(0 0 3n 0 3.1n 1.8 3.5n 1.8 3.6n 0 7n 0 7.1n 1.8 7.35n 1.8 7.45n 0)
vdn  pdn  0 pwl(0 0 3n 0 3.1n 1.8 3.5n 1.8 3.6n 0 7n 0 7.1n 1.8 7.2n 1.8 7.3n 0)
rov  ovl  0 {overlap*1e12}
