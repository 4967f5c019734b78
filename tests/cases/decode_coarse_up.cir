* sel3 dips 500 mV at step 15 to 16, sel5 rises 300 mV at step 31 to 0
vstrobe strobe  0  pulse(0 {vdd} {t0-lead-tedge/2} {tedge} {tedge} {swidth-tedge} {tcode})
vswing0  swing0  0  0
vswing1  swing1  0  0
vswing2  swing2  0  0
vswing3  swing3  0  pwl(0 0 70.4n 0 70.5n 0.5 70.7n 0.5 70.8n 0)
vswing4  swing4  0  0
vswing5  swing5  0  pwl(0 0 134.4n 0 134.5n -0.3 134.7n -0.3 134.8n 0)
vswing6  swing6  0  0
vswing7  swing7  0  0
vswing8  swing8  0  0
vswing9  swing9  0  0
vswing10 swing10 0  0
vswing11 swing11 0  0
vswing12 swing12 0  0
vswing13 swing13 0  0
vswing14 swing14 0  0
vswing15 swing15 0  0
