* Estimated wire loads of the schematic, one line a net; drop each line once its block is extracted.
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
