* notch-quad adder_loop: FVF loop gain by double injection at each regulator's input Ma, 3 x 3 input points
* Run by benches/loop_break.py, which cuts each Ma gate from f (return side) onto gb (forward side) and adds
* vbrk_gbN gbN fN and ibrk_gbN 0 gbN, inside nq_adders on the schematic or inside the flat extracted top.
* Every loop of the adder passes Ma's gate but the fast one through Cl, which stays closed here; adder_fast_loop.sp
* measures it alone.
* A cut at Mf's gate would leave the regulator and Cl closed as a positive loop, and its return ratio would carry a
* right-half-plane pole that makes the margin read there meaningless.
*@break nq_adders gb1 XMa1:2 || notch_quad gb1 gates@xadd_f1
*@break nq_adders gb2 XMa2:2 || notch_quad gb2 gates@xadd_f2
*@break nq_adders gb3 XMa3:2 || notch_quad gb3 gates@xadd_f3
*@break nq_adders gb4 XMa4:2 || notch_quad gb4 gates@xadd_f4
.include $ROOT/benches/adder_loops.inc
.end
