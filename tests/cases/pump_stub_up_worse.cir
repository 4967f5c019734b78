* pump stand-in: UP 1.2 mA, 2.4 % change over the window; DN 1.1 mA, 1.1 %
.param mode=1
vcp  cp  0   dc 0.85
bup  0   cp  i = mode * (1.2e-3 - 0.072e-3 * (v(cp) - 0.85))
bdn  cp  0   i = (1 - mode) * (1.1e-3 + 0.03025e-3 * (v(cp) - 0.85))
