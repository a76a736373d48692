* model sample_hold: turn-off step of fa_sample_hold
* ==============================================================================
* sample_hold.sp   turn-off error and pedestal of the track gates
* ==============================================================================
* Block deck of the model bench, run by tools/fa_model.py with the corner's
* header and cells. fa_drivers gives the track gates their edges. Each half
* tracks vcm + 0.3 V or vcm - 0.3 V onto its 1 pF load, the signs swap
* between the two track slots, and the held value is read 5 ns after
* track-off.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
.param swing=0.3

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
bhalf half 0 v={vddd/2}
xvcm vcm vdda 0 fa_vcm

* ------------------------------------------------------------------------------
* Clock and track
* ------------------------------------------------------------------------------
* The sequencer's track is high for the slots after the rising edges at
* 105 ns and 205 ns, and the drivers retime it on the falling edges.
vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vlow low 0 0
vtrack d_track 0 pwl(0 0 105.2n 0 105.3n {vddd} 117.7n {vddd} 117.8n 0
+ 205.2n 0 205.3n {vddd} 217.7n {vddd} 217.8n 0)

xdrv vddd 0 clk low low low low low low low low low d_track low
+ g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 rst rstb trk trkb frame fa_drivers

* ------------------------------------------------------------------------------
* Track gates and ADC loads
* ------------------------------------------------------------------------------
vsign sign 0 pwl(0 1 150n 1 150.1n -1)
bip inp 0 v = v(vcm) + swing * v(sign)
bin inn 0 v = v(vcm) - swing * v(sign)
xshp inp holdp trk trkb vdda 0 fa_sample_hold
xshn inn holdn trk trkb vdda 0 fa_sample_hold
cadcp holdp 0 1p
cadcn holdn 0 1p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Gear integration, because trapezoidal ringing after a gate edge holds a
* false current in the ideal sources until the next clock edge.
.option method=gear

.param tracked1=123.4n held1=128.75n tracked2=223.4n held2=228.75n

.tran 0.1n 240n
.meas tran trk_off1  when v(trk)=v(half) fall=1 td=115n
.meas tran trk_off2  when v(trk)=v(half) fall=1 td=215n
.meas tran tracked_1 param='tracked1'
.meas tran held_1    param='held1'
.meas tran tracked_2 param='tracked2'
.meas tran held_2    param='held2'
.meas tran t_p1 find v(holdp) at={tracked1}
.meas tran t_n1 find v(holdn) at={tracked1}
.meas tran h_p1 find v(holdp) at={held1}
.meas tran h_n1 find v(holdn) at={held1}
.meas tran t_p2 find v(holdp) at={tracked2}
.meas tran t_n2 find v(holdn) at={tracked2}
.meas tran h_p2 find v(holdp) at={held2}
.meas tran h_n2 find v(holdn) at={held2}

.end
