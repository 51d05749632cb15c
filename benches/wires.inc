* Estimated wire loads of the schematic, one line a net; drop each line once its block is extracted.
* Basis: about 0.2 fF/um of Metal2 with its coupling. The load nodes run about 100 um from the quad to the load
* block; VS, vbp and vbn are 50 to 75 um busses; the gates and FVF nodes are 25 to 40 um runs inside the adders.
cw_outp xdut.outp vss 20f
cw_outn xdut.outn vss 20f
cw_vs xdut.xcore.vs vss 10f
cw_g1 xdut.g1 vss 8f
cw_g2 xdut.g2 vss 8f
cw_g3 xdut.g3 vss 8f
cw_g4 xdut.g4 vss 8f
cw_f1 xdut.xadd.f1 vss 5f
cw_f2 xdut.xadd.f2 vss 5f
cw_f3 xdut.xadd.f3 vss 5f
cw_f4 xdut.xadd.f4 vss 5f
cw_vbp xdut.vbp vss 15f
cw_vbn xdut.vbn vss 10f
