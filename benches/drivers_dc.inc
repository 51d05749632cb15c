* static inputs: X = vx, Y = vy (differential, V)
.param vx=0 vy=0
vxp xpd xcm dc {vx/2}
vxn xnd xcm dc {-vx/2}
vyp ypd ycm dc {vy/2}
vyn ynd ycm dc {-vy/2}
