* pump stand-in whose UP current leaves cp, as with UP and DN swapped
.param mode=1
vcp  cp  0   dc 0.85
bup  cp  0   i = mode * 1.2e-3
bdn  cp  0   i = (1 - mode) * 1.2e-3
