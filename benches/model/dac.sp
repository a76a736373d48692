* model dac: branch conductances and switched charge of fa_dac
* ==============================================================================
* dac.sp   conductance and switched charge of each DAC bit
* ==============================================================================
* Block deck of the model bench. tools/fa_model.py runs it with the corner's
* header and cells, and adds one lone DAC unit between unit_a and unit_b, the
* device that the DAC's netlist uses.
*
* The p half sees +dv and the n half -dv across it, with both virtual grounds
* held at vcm, and half the difference of the two currents is taken. Each bit
* is on alone for four slots, long enough for the strings to settle, once in
* each of two passes, and the sign of dv flips between them. The layout
* couples the gate and clock lines a little unequally into the two virtual
* grounds, so only the difference of the two passes is the signal part.
*
* For bit b, window a holds the turn-on edge and window b the steady current
* after it, window c the turn-off edge and window d the quiet after it. The
* charge of a beyond what b's current gives in the same on-time is the
* turn-on charge, and that of c beyond b's current and d's background is the
* turn-off charge.
*
* With every bit off, the flip of dv between the passes moves charge through
* the capacitance from the DAC's input to its virtual ground. Two clock
* periods around the flip, less the two before them, give that feedthrough.
*
* A clear string of bits 0 to 3 conducts from its leg's input into vd, which
* sits at vcm because the halves see opposite dv. That current enters the leg
* but never the virtual ground, so every bit is read on the virtual-ground
* side, and the leg current less the virtual-ground current is the clear
* load. Its difference with every bit off and with one string on gives that
* string's conductance into vd. The window of the second pass with every bit
* off starts 130 ns after the flip, so that the strings have settled from it.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
.param dv=0.1
.param flip=900n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
bhalf half 0 v={vddd/2}
xvcm vcm vdda 0 fa_vcm
evg vgref 0 vcm 0 1

* ------------------------------------------------------------------------------
* Clock and sequencer outputs
* ------------------------------------------------------------------------------
vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vlow low 0 0
vd0 d_c0 0 pwl(0 0 55.2n 0 55.3n {vddd} 105.2n {vddd} 105.3n 0
+ 1055.2n 0 1055.3n {vddd} 1105.2n {vddd} 1105.3n 0)
vd1 d_c1 0 pwl(0 0 155.2n 0 155.3n {vddd} 205.2n {vddd} 205.3n 0
+ 1155.2n 0 1155.3n {vddd} 1205.2n {vddd} 1205.3n 0)
vd2 d_c2 0 pwl(0 0 255.2n 0 255.3n {vddd} 305.2n {vddd} 305.3n 0
+ 1255.2n 0 1255.3n {vddd} 1305.2n {vddd} 1305.3n 0)
vd3 d_c3 0 pwl(0 0 355.2n 0 355.3n {vddd} 405.2n {vddd} 405.3n 0
+ 1355.2n 0 1355.3n {vddd} 1405.2n {vddd} 1405.3n 0)
vd4 d_c4 0 pwl(0 0 455.2n 0 455.3n {vddd} 505.2n {vddd} 505.3n 0
+ 1455.2n 0 1455.3n {vddd} 1505.2n {vddd} 1505.3n 0)
vd5 d_c5 0 pwl(0 0 555.2n 0 555.3n {vddd} 605.2n {vddd} 605.3n 0
+ 1555.2n 0 1555.3n {vddd} 1605.2n {vddd} 1605.3n 0)
vd6 d_c6 0 pwl(0 0 655.2n 0 655.3n {vddd} 705.2n {vddd} 705.3n 0
+ 1655.2n 0 1655.3n {vddd} 1705.2n {vddd} 1705.3n 0)
vd7 d_c7 0 pwl(0 0 755.2n 0 755.3n {vddd} 805.2n {vddd} 805.3n 0
+ 1755.2n 0 1755.3n {vddd} 1805.2n {vddd} 1805.3n 0)

xdrv vddd 0 clk d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 low low low
+ g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 rst rstb trk trkb frame fa_drivers

* ------------------------------------------------------------------------------
* DAC
* ------------------------------------------------------------------------------
vsign sign 0 pwl(0 1 {flip} 1 {flip+0.1n} -1)
bxp xsp 0 v = v(vcm) + dv * v(sign)
bxn xsn 0 v = v(vcm) - dv * v(sign)
vlp xsp xp 0
vln xsn xn 0
xdac xp vgp xn vgn g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdda 0 fa_dac
vmp vgp vgref 0
vmn vgn vgref 0
bid id 0 v = (i(vmp) - i(vmn)) / 2
bclear clear 0 v = ((i(vlp) - i(vmp)) - (i(vln) - i(vmn))) / 2

* ------------------------------------------------------------------------------
* Lone unit
* ------------------------------------------------------------------------------
bua unit_a 0 v = v(vcm) + dv
vmu unit_b vgref 0

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Gear integration, because trapezoidal ringing after a gate edge holds a
* false current in the ideal sources until the next clock edge.
.option method=gear

.tran 0.5n 1870n
.meas tran vcm_v  find v(vcm) at=60n
.meas tran i_unit find i(vmu) at=60n
.meas tran dv_v   param='dv'

* Nominal gate edges of each bit in the first pass, and the start of the
* second pass. Windows a and b, c and d are each two clock periods long, so
* the clock's own kicks fall alike in both of a pair.
.param on0=67.5n off0=117.5n
.param on1=167.5n off1=217.5n
.param on2=267.5n off2=317.5n
.param on3=367.5n off3=417.5n
.param on4=467.5n off4=517.5n
.param on5=567.5n off5=617.5n
.param on6=667.5n off6=717.5n
.param on7=767.5n off7=817.5n
.param pass=1000n span=25n

.meas tran q_flip   integ v(id) from={flip-5n} to={flip+20n}
.meas tran q_before integ v(id) from={flip-30n} to={flip-5n}
.meas tran span_s   param='span'

.meas tran q_clear_1 integ v(clear) from={flip-30n} to={flip-5n}
.meas tran q_clear_2 integ v(clear) from={flip+130n} to={flip+155n}

.meas tran t_on_0_1  when v(g0)=v(half) rise=1 td={on0-3n}
.meas tran t_off_0_1 when v(g0)=v(half) fall=1 td={off0-3n}
.meas tran a_0_1     param='on0-3n'
.meas tran c_0_1     param='off0-3n'
.meas tran q_a_0_1   integ v(id) from={on0-3n} to={on0+22n}
.meas tran q_b_0_1   integ v(id) from={on0+22n} to={on0+47n}
.meas tran q_l_0_1   integ v(clear) from={on0+22n} to={on0+47n}
.meas tran q_c_0_1   integ v(id) from={off0-3n} to={off0+22n}
.meas tran q_d_0_1   integ v(id) from={off0+22n} to={off0+47n}
.meas tran t_on_0_2  when v(g0)=v(half) rise=1 td={on0+pass-3n}
.meas tran t_off_0_2 when v(g0)=v(half) fall=1 td={off0+pass-3n}
.meas tran a_0_2     param='on0+pass-3n'
.meas tran c_0_2     param='off0+pass-3n'
.meas tran q_a_0_2   integ v(id) from={on0+pass-3n} to={on0+pass+22n}
.meas tran q_b_0_2   integ v(id) from={on0+pass+22n} to={on0+pass+47n}
.meas tran q_l_0_2   integ v(clear) from={on0+pass+22n} to={on0+pass+47n}
.meas tran q_c_0_2   integ v(id) from={off0+pass-3n} to={off0+pass+22n}
.meas tran q_d_0_2   integ v(id) from={off0+pass+22n} to={off0+pass+47n}

.meas tran t_on_1_1  when v(g1)=v(half) rise=1 td={on1-3n}
.meas tran t_off_1_1 when v(g1)=v(half) fall=1 td={off1-3n}
.meas tran a_1_1     param='on1-3n'
.meas tran c_1_1     param='off1-3n'
.meas tran q_a_1_1   integ v(id) from={on1-3n} to={on1+22n}
.meas tran q_b_1_1   integ v(id) from={on1+22n} to={on1+47n}
.meas tran q_l_1_1   integ v(clear) from={on1+22n} to={on1+47n}
.meas tran q_c_1_1   integ v(id) from={off1-3n} to={off1+22n}
.meas tran q_d_1_1   integ v(id) from={off1+22n} to={off1+47n}
.meas tran t_on_1_2  when v(g1)=v(half) rise=1 td={on1+pass-3n}
.meas tran t_off_1_2 when v(g1)=v(half) fall=1 td={off1+pass-3n}
.meas tran a_1_2     param='on1+pass-3n'
.meas tran c_1_2     param='off1+pass-3n'
.meas tran q_a_1_2   integ v(id) from={on1+pass-3n} to={on1+pass+22n}
.meas tran q_b_1_2   integ v(id) from={on1+pass+22n} to={on1+pass+47n}
.meas tran q_l_1_2   integ v(clear) from={on1+pass+22n} to={on1+pass+47n}
.meas tran q_c_1_2   integ v(id) from={off1+pass-3n} to={off1+pass+22n}
.meas tran q_d_1_2   integ v(id) from={off1+pass+22n} to={off1+pass+47n}

.meas tran t_on_2_1  when v(g2)=v(half) rise=1 td={on2-3n}
.meas tran t_off_2_1 when v(g2)=v(half) fall=1 td={off2-3n}
.meas tran a_2_1     param='on2-3n'
.meas tran c_2_1     param='off2-3n'
.meas tran q_a_2_1   integ v(id) from={on2-3n} to={on2+22n}
.meas tran q_b_2_1   integ v(id) from={on2+22n} to={on2+47n}
.meas tran q_l_2_1   integ v(clear) from={on2+22n} to={on2+47n}
.meas tran q_c_2_1   integ v(id) from={off2-3n} to={off2+22n}
.meas tran q_d_2_1   integ v(id) from={off2+22n} to={off2+47n}
.meas tran t_on_2_2  when v(g2)=v(half) rise=1 td={on2+pass-3n}
.meas tran t_off_2_2 when v(g2)=v(half) fall=1 td={off2+pass-3n}
.meas tran a_2_2     param='on2+pass-3n'
.meas tran c_2_2     param='off2+pass-3n'
.meas tran q_a_2_2   integ v(id) from={on2+pass-3n} to={on2+pass+22n}
.meas tran q_b_2_2   integ v(id) from={on2+pass+22n} to={on2+pass+47n}
.meas tran q_l_2_2   integ v(clear) from={on2+pass+22n} to={on2+pass+47n}
.meas tran q_c_2_2   integ v(id) from={off2+pass-3n} to={off2+pass+22n}
.meas tran q_d_2_2   integ v(id) from={off2+pass+22n} to={off2+pass+47n}

.meas tran t_on_3_1  when v(g3)=v(half) rise=1 td={on3-3n}
.meas tran t_off_3_1 when v(g3)=v(half) fall=1 td={off3-3n}
.meas tran a_3_1     param='on3-3n'
.meas tran c_3_1     param='off3-3n'
.meas tran q_a_3_1   integ v(id) from={on3-3n} to={on3+22n}
.meas tran q_b_3_1   integ v(id) from={on3+22n} to={on3+47n}
.meas tran q_l_3_1   integ v(clear) from={on3+22n} to={on3+47n}
.meas tran q_c_3_1   integ v(id) from={off3-3n} to={off3+22n}
.meas tran q_d_3_1   integ v(id) from={off3+22n} to={off3+47n}
.meas tran t_on_3_2  when v(g3)=v(half) rise=1 td={on3+pass-3n}
.meas tran t_off_3_2 when v(g3)=v(half) fall=1 td={off3+pass-3n}
.meas tran a_3_2     param='on3+pass-3n'
.meas tran c_3_2     param='off3+pass-3n'
.meas tran q_a_3_2   integ v(id) from={on3+pass-3n} to={on3+pass+22n}
.meas tran q_b_3_2   integ v(id) from={on3+pass+22n} to={on3+pass+47n}
.meas tran q_l_3_2   integ v(clear) from={on3+pass+22n} to={on3+pass+47n}
.meas tran q_c_3_2   integ v(id) from={off3+pass-3n} to={off3+pass+22n}
.meas tran q_d_3_2   integ v(id) from={off3+pass+22n} to={off3+pass+47n}

.meas tran t_on_4_1  when v(g4)=v(half) rise=1 td={on4-3n}
.meas tran t_off_4_1 when v(g4)=v(half) fall=1 td={off4-3n}
.meas tran a_4_1     param='on4-3n'
.meas tran c_4_1     param='off4-3n'
.meas tran q_a_4_1   integ v(id) from={on4-3n} to={on4+22n}
.meas tran q_b_4_1   integ v(id) from={on4+22n} to={on4+47n}
.meas tran q_c_4_1   integ v(id) from={off4-3n} to={off4+22n}
.meas tran q_d_4_1   integ v(id) from={off4+22n} to={off4+47n}
.meas tran t_on_4_2  when v(g4)=v(half) rise=1 td={on4+pass-3n}
.meas tran t_off_4_2 when v(g4)=v(half) fall=1 td={off4+pass-3n}
.meas tran a_4_2     param='on4+pass-3n'
.meas tran c_4_2     param='off4+pass-3n'
.meas tran q_a_4_2   integ v(id) from={on4+pass-3n} to={on4+pass+22n}
.meas tran q_b_4_2   integ v(id) from={on4+pass+22n} to={on4+pass+47n}
.meas tran q_c_4_2   integ v(id) from={off4+pass-3n} to={off4+pass+22n}
.meas tran q_d_4_2   integ v(id) from={off4+pass+22n} to={off4+pass+47n}

.meas tran t_on_5_1  when v(g5)=v(half) rise=1 td={on5-3n}
.meas tran t_off_5_1 when v(g5)=v(half) fall=1 td={off5-3n}
.meas tran a_5_1     param='on5-3n'
.meas tran c_5_1     param='off5-3n'
.meas tran q_a_5_1   integ v(id) from={on5-3n} to={on5+22n}
.meas tran q_b_5_1   integ v(id) from={on5+22n} to={on5+47n}
.meas tran q_c_5_1   integ v(id) from={off5-3n} to={off5+22n}
.meas tran q_d_5_1   integ v(id) from={off5+22n} to={off5+47n}
.meas tran t_on_5_2  when v(g5)=v(half) rise=1 td={on5+pass-3n}
.meas tran t_off_5_2 when v(g5)=v(half) fall=1 td={off5+pass-3n}
.meas tran a_5_2     param='on5+pass-3n'
.meas tran c_5_2     param='off5+pass-3n'
.meas tran q_a_5_2   integ v(id) from={on5+pass-3n} to={on5+pass+22n}
.meas tran q_b_5_2   integ v(id) from={on5+pass+22n} to={on5+pass+47n}
.meas tran q_c_5_2   integ v(id) from={off5+pass-3n} to={off5+pass+22n}
.meas tran q_d_5_2   integ v(id) from={off5+pass+22n} to={off5+pass+47n}

.meas tran t_on_6_1  when v(g6)=v(half) rise=1 td={on6-3n}
.meas tran t_off_6_1 when v(g6)=v(half) fall=1 td={off6-3n}
.meas tran a_6_1     param='on6-3n'
.meas tran c_6_1     param='off6-3n'
.meas tran q_a_6_1   integ v(id) from={on6-3n} to={on6+22n}
.meas tran q_b_6_1   integ v(id) from={on6+22n} to={on6+47n}
.meas tran q_c_6_1   integ v(id) from={off6-3n} to={off6+22n}
.meas tran q_d_6_1   integ v(id) from={off6+22n} to={off6+47n}
.meas tran t_on_6_2  when v(g6)=v(half) rise=1 td={on6+pass-3n}
.meas tran t_off_6_2 when v(g6)=v(half) fall=1 td={off6+pass-3n}
.meas tran a_6_2     param='on6+pass-3n'
.meas tran c_6_2     param='off6+pass-3n'
.meas tran q_a_6_2   integ v(id) from={on6+pass-3n} to={on6+pass+22n}
.meas tran q_b_6_2   integ v(id) from={on6+pass+22n} to={on6+pass+47n}
.meas tran q_c_6_2   integ v(id) from={off6+pass-3n} to={off6+pass+22n}
.meas tran q_d_6_2   integ v(id) from={off6+pass+22n} to={off6+pass+47n}

.meas tran t_on_7_1  when v(g7)=v(half) rise=1 td={on7-3n}
.meas tran t_off_7_1 when v(g7)=v(half) fall=1 td={off7-3n}
.meas tran a_7_1     param='on7-3n'
.meas tran c_7_1     param='off7-3n'
.meas tran q_a_7_1   integ v(id) from={on7-3n} to={on7+22n}
.meas tran q_b_7_1   integ v(id) from={on7+22n} to={on7+47n}
.meas tran q_c_7_1   integ v(id) from={off7-3n} to={off7+22n}
.meas tran q_d_7_1   integ v(id) from={off7+22n} to={off7+47n}
.meas tran t_on_7_2  when v(g7)=v(half) rise=1 td={on7+pass-3n}
.meas tran t_off_7_2 when v(g7)=v(half) fall=1 td={off7+pass-3n}
.meas tran a_7_2     param='on7+pass-3n'
.meas tran c_7_2     param='off7+pass-3n'
.meas tran q_a_7_2   integ v(id) from={on7+pass-3n} to={on7+pass+22n}
.meas tran q_b_7_2   integ v(id) from={on7+pass+22n} to={on7+pass+47n}
.meas tran q_c_7_2   integ v(id) from={off7+pass-3n} to={off7+pass+22n}
.meas tran q_d_7_2   integ v(id) from={off7+pass+22n} to={off7+pass+47n}

.end
