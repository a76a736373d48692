* ==============================================================================
* fa_channel.sp   FA baseband channel, top level
* ==============================================================================
* The half fed by inn drives outp, so the channel is non-inverting.

.include fa_dac.sp
.include fa_integrator.sp
.include fa_sample_hold.sp
.include fa_vcm.sp
.include fa_drivers.sp
.include fa_sequencer_cosim.sp

.subckt fa_channel inp inn outp outn vcm clk rst_n test_en
+ tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 frame vdda vddd vss

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
xseq clk rst_n test_en tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_reset d_track d_frame vddd vss fa_sequencer

xdrv vddd vss clk d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_reset d_track d_frame
+ g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 rst rstb trk trkb frame fa_drivers

* ------------------------------------------------------------------------------
* Analog path
* ------------------------------------------------------------------------------
xdac inp vgp inn vgn g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdda vss fa_dac

xintp vgp intp rst rstb vdda vss fa_integrator
xintn vgn intn rst rstb vdda vss fa_integrator

xshp intp outn trk trkb vdda vss fa_sample_hold
xshn intn outp trk trkb vdda vss fa_sample_hold

xvcm vcm vdda vss fa_vcm

.ends fa_channel
