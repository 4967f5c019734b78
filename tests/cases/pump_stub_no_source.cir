* pump stand-in whose cp source is missing, so the sweep has nothing to sweep
.param mode=1
rcp  cp  0   1k
bup  0   cp  i = mode * 1.2e-3
bdn  cp  0   i = (1 - mode) * 1.2e-3
