* the strobe never rises, so no select change has an edge to time it from
vstrobe strobe  0  0
vswing0  swing0  0  0
vswing1  swing1  0  0
vswing2  swing2  0  0
vswing3  swing3  0  0
vswing4  swing4  0  0
vswing5  swing5  0  0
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
