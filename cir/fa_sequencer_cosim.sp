* ==============================================================================
* fa_sequencer_cosim.sp   sequencer in Icarus through d_cosim
* ==============================================================================

* Bridge levels follow the global parameter vddd, and the outputs are referred
* to ground, so vss must be the ground net.
*
* Run make rtl first. A missing .vvp file gives only a warning and outputs held
* low, or at times a hung ngspice. Icarus runs once per ngspice process, so a
* deck holds a single analysis with no op, reset or alterparam before it.
*
* $ROOT is replaced by the sign-off tool. ngspice folds the string to lower
* case, so a hand run needs a link named $root to the project root in its
* working folder.
*
* The first node of a d_cosim port list is the most significant bit
*   din[10:0]  = {tc7 .. tc0, test_en, rst_n, clk}
*   dout[10:0] = {frame, track, reset, c7 .. c0}

.subckt fa_sequencer clk rst_n test_en tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ c7 c6 c5 c4 c3 c2 c1 c0 reset track frame vddd vss

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

ain [tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 test_en rst_n clk]
+ [d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] sequencer_in

* Short delay, since the analog edge already sets the crossing time
.model sequencer_in adc_bridge (in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p)

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

aseq [d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] sequencer_rtl

* Clock to output of about one standard-cell flip-flop
.model sequencer_rtl d_cosim (simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/fa_sequencer_cosim.vvp"])

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

aout [q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [frame track reset c7 c6 c5 c4 c3 c2 c1 c0] sequencer_out

* Edges of a driven gate, in place of the 1 ns default
.model sequencer_out dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p)

.ends fa_sequencer
