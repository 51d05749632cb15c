* notch-quad adder_fast_loop: the FVF's own loop through Cl, by double injection at each Mf's gate, 3 x 3 input points
* Run by benches/loop_break.py, which cuts each Mf gate from gf (return side) onto gb (forward side) and adds
* vbrk_gbN gbN gfN and ibrk_gbN 0 gbN, inside nq_adders on the schematic or inside the flat extracted top.
* The regulator is opened at AC: each Ma's gate moves onto haN, fed from f through 1 MH with 1 F to ground, so it
* keeps f's DC level and the regulator its operating point, while the loop left closed through Mf is the fast one
* (f, Cl, gf, Mf, g, M6, back to f), loaded by the regulator's output at gf. That loop is closed through Cl, so its
* gain falls towards zero below about 1 MHz; the script reads each margin after the peak (--from-peak).
*@break nq_adders gb1 XMf1:2 || notch_quad gb1 gates@xadd_gf1
*@break nq_adders gb2 XMf2:2 || notch_quad gb2 gates@xadd_gf2
*@break nq_adders gb3 XMf3:2 || notch_quad gb3 gates@xadd_gf3
*@break nq_adders gb4 XMf4:2 || notch_quad gb4 gates@xadd_gf4
*@hold nq_adders ha1 XMa1:2 || notch_quad ha1 gates@xadd_f1
*@hold nq_adders ha2 XMa2:2 || notch_quad ha2 gates@xadd_f2
*@hold nq_adders ha3 XMa3:2 || notch_quad ha3 gates@xadd_f3
*@hold nq_adders ha4 XMa4:2 || notch_quad ha4 gates@xadd_f4
.include $ROOT/benches/adder_loops.inc
.end
