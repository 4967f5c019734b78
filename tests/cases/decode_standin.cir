* decode stand-in: ideal selects 300 ps after each strobe of the case, over the bench's 65 code steps
.param vdd=1.8 tcode=4n tedge=80p t0=2n lead=150p swidth=540p delay=300p
vdd     vdd     0  {vdd}
* step whose selects hold, as a voltage, and its code: 0 to 31, 0, then 31 down to 0
bstep   step    0  v = floor((time - t0 - tcode + lead - delay) / tcode)
bturn   turn    0  v = v(step) - 32 * floor(v(step) / 32)
bcode   code    0  v = v(turn) + (v(step) > 32) * (32 - 2 * v(turn) - 32 * (v(step) > 63))
bfine   fine    0  v = v(code) - 16 * floor(v(code) / 16)
bcoarse coarse  0  v = floor(v(code) / 16)
* each select through 1 kOhm and 10 fF, which puts its crossing 6.9 ps later
bsel0   ideal0   0  v = {vdd} * ((0 < v(fine)) != v(coarse)) - v(swing0)
rsel0   ideal0   sel0   1k
csel0   sel0   0  10f
bsel1   ideal1   0  v = {vdd} * ((1 < v(fine)) != v(coarse)) - v(swing1)
rsel1   ideal1   sel1   1k
csel1   sel1   0  10f
bsel2   ideal2   0  v = {vdd} * ((2 < v(fine)) != v(coarse)) - v(swing2)
rsel2   ideal2   sel2   1k
csel2   sel2   0  10f
bsel3   ideal3   0  v = {vdd} * ((3 < v(fine)) != v(coarse)) - v(swing3)
rsel3   ideal3   sel3   1k
csel3   sel3   0  10f
bsel4   ideal4   0  v = {vdd} * ((4 < v(fine)) != v(coarse)) - v(swing4)
rsel4   ideal4   sel4   1k
csel4   sel4   0  10f
bsel5   ideal5   0  v = {vdd} * ((5 < v(fine)) != v(coarse)) - v(swing5)
rsel5   ideal5   sel5   1k
csel5   sel5   0  10f
bsel6   ideal6   0  v = {vdd} * ((6 < v(fine)) != v(coarse)) - v(swing6)
rsel6   ideal6   sel6   1k
csel6   sel6   0  10f
bsel7   ideal7   0  v = {vdd} * ((7 < v(fine)) != v(coarse)) - v(swing7)
rsel7   ideal7   sel7   1k
csel7   sel7   0  10f
bsel8   ideal8   0  v = {vdd} * ((8 < v(fine)) != v(coarse)) - v(swing8)
rsel8   ideal8   sel8   1k
csel8   sel8   0  10f
bsel9   ideal9   0  v = {vdd} * ((9 < v(fine)) != v(coarse)) - v(swing9)
rsel9   ideal9   sel9   1k
csel9   sel9   0  10f
bsel10  ideal10  0  v = {vdd} * ((10 < v(fine)) != v(coarse)) - v(swing10)
rsel10  ideal10  sel10  1k
csel10  sel10  0  10f
bsel11  ideal11  0  v = {vdd} * ((11 < v(fine)) != v(coarse)) - v(swing11)
rsel11  ideal11  sel11  1k
csel11  sel11  0  10f
bsel12  ideal12  0  v = {vdd} * ((12 < v(fine)) != v(coarse)) - v(swing12)
rsel12  ideal12  sel12  1k
csel12  sel12  0  10f
bsel13  ideal13  0  v = {vdd} * ((13 < v(fine)) != v(coarse)) - v(swing13)
rsel13  ideal13  sel13  1k
csel13  sel13  0  10f
bsel14  ideal14  0  v = {vdd} * ((14 < v(fine)) != v(coarse)) - v(swing14)
rsel14  ideal14  sel14  1k
csel14  sel14  0  10f
bsel15  ideal15  0  v = {vdd} * ((15 < v(fine)) != v(coarse)) - v(swing15)
rsel15  ideal15  sel15  1k
csel15  sel15  0  10f
