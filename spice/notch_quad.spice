* notch_quad: four-quadrant Vgs-squared multiplier, top level of the four leaves
* Hand-written. Gate list: g1 = yp + a xp, g2 = yn + a xp, g3 = yn + a xn, g4 = yp + a xn;
* M1 and M3 drive outp, so vop - von > 0 for X, Y > 0.
.subckt notch_quad vdd vss iref pd fs xp xn yp yn vop von vxcm vycm
xbias vdd vss iref pd vbp vbn vbs vbq vcmr vxcm vycm nq_bias
xadd vdd vss xp xn yp yn g1 g2 g3 g4 vbp vbn pd fs nq_adders
xcore vdd vss g1 g2 g3 g4 outp outn vbp pd nq_core
xload vdd vss outp outn vop von vbp vcmr pd fs nq_load
.ends
