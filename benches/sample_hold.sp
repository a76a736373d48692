* sample_hold: turn-off error and pedestal of the track gate
* ==============================================================================
* sample_hold.sp   turn-off error of fa_sample_hold
* ==============================================================================
* Two halves as in the channel, each an integrator, its track gate and its
* 1 pF ADC load, with reset and track from fa_drivers. One half integrates
* down and the other up, and they swap every window, so every track slot
* starts from a step of about 0.56 V.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include ../cir/fa_integrator.sp
.include ../cir/fa_sample_hold.sp
.include ../cir/fa_drivers.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* iint moves an integrator output by about 0.28 V from its trip point over
* the 162 ns of slots 1 to 14, so the held levels are near 0.58 and 1.15 V at
* tt and follow the trip point at the other corners.
.param vdd=1.8 vddd=1.8
.param iint=36u

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
bhalf half 0 v={vddd/2}

vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 6.15n 12.5n)
rclk clk_src clk 50

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* Sequencer outputs change after a rising clock edge, and the drivers retime
* them on the falling edge. Window n resets from 36.25 ns + n 200 ns and tracks
* from 223.75 ns + n 200 ns.
vrsts rst_src 0 pulse(0 {vddd} 30.3n 100p 100p 12.4n 200n)
rrsts rst_src d_reset 1k
vtrks trk_src 0 pulse(0 {vddd} 217.8n 100p 100p 12.4n 200n)
rtrks trk_src d_track 1k

xdrv vddd 0 clk 0 0 0 0 0 0 0 0 d_reset d_track 0
+ g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 rst rstb trk trkb frame fa_drivers

* ------------------------------------------------------------------------------
* Integration current
* ------------------------------------------------------------------------------
* In place of the DAC, which is off in the reset and track slots, as these
* sources are. Half a draws from its virtual ground in even windows and feeds
* it in odd ones, half b the other way round.
iaeven vga 0 pulse(0 {iint} 55.5n 500p 500p 161.5n 400n)
iaodd  0 vga pulse(0 {iint} 255.5n 500p 500p 161.5n 400n)
ibeven 0 vgb pulse(0 {iint} 55.5n 500p 500p 161.5n 400n)
ibodd  vgb 0 pulse(0 {iint} 255.5n 500p 500p 161.5n 400n)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xinta vga inta rst rstb vdda 0 fa_integrator
xintb vgb intb rst rstb vdda 0 fa_integrator

xsha inta outa trk trkb vdda 0 fa_sample_hold
xshb intb outb trk trkb vdda 0 fa_sample_hold

cadca outa 0 1p
cadcb outb 0 1p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Windows 1 and 2, after the warm-up window. Track turns on at 423.75 and
* 623.75 ns and off at 436.25 and 636.25 ns (clock edge, before the drivers'
* delay). The tracked value is read just ahead of the clock edge, the held one
* 5 ns after it, and the integrator's own value just ahead of track-on.
.tran 50p 645n uic

.meas tran pa1 find v(inta) at=423.5n
.meas tran pb1 find v(intb) at=423.5n
.meas tran sa1 find v(outa) at=423.5n
.meas tran sb1 find v(outb) at=423.5n
.meas tran ta1 find v(outa) at=436.1n
.meas tran tb1 find v(outb) at=436.1n
.meas tran ha1 find v(outa) at=441.3n
.meas tran hb1 find v(outb) at=441.3n

.meas tran pa2 find v(inta) at=623.5n
.meas tran pb2 find v(intb) at=623.5n
.meas tran sa2 find v(outa) at=623.5n
.meas tran sb2 find v(outb) at=623.5n
.meas tran ta2 find v(outa) at=636.1n
.meas tran tb2 find v(outb) at=636.1n
.meas tran ha2 find v(outa) at=641.3n
.meas tran hb2 find v(outb) at=641.3n

* gate skew at track-off, trkb after trk
.meas tran trk_off  when v(trk)=v(half)  fall=1 td=430n
.meas tran trkb_off when v(trkb)=v(half) rise=1 td=430n
.meas tran skew_ps param='(trkb_off - trk_off) * 1e12'

* held levels
.meas tran low_v  param='min(min(ta1, tb1), min(ta2, tb2))'
.meas tran high_v param='max(max(ta1, tb1), max(ta2, tb2))'

* gain of held over tracked differential values, both windows
.meas tran error_pct param='100 * ((hb1 - ha1) + (ha2 - hb2)) / ((tb1 - ta1) + (ta2 - tb2)) - 100'
.meas tran pedestal_mv param='250 * ((ha1 - ta1) + (hb1 - tb1) + (ha2 - ta2) + (hb2 - tb2))'

* Settling, the worst tracking error against the integrator's value before
* track-on, over the step from the previous held value
.meas tran settle_a1 param='abs(ta1 - pa1) / abs(pa1 - sa1)'
.meas tran settle_b1 param='abs(tb1 - pb1) / abs(pb1 - sb1)'
.meas tran settle_a2 param='abs(ta2 - pa2) / abs(pa2 - sa2)'
.meas tran settle_b2 param='abs(tb2 - pb2) / abs(pb2 - sb2)'
.meas tran settle_pct param='100 * max(max(settle_a1, settle_b1), max(settle_a2, settle_b2))'

.end
