* pump stand-in that gives no current at all
.param mode=1
vcp  cp  0   dc 0.85
