* startup: supplies ramped from zero, reference and samples settle
* ==============================================================================
* startup.sp   start-up of the channel from a supply ramp
* ==============================================================================
* Both supplies ramp from zero in 1 us with rst_n held low, which is released
* 20 ns after the ramp. Every window after the ramp is sampled on the falling
* edge of frame, with vcm at the same instant.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include ../cir/fa_channel.sp
.include test_pins_low.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
.param tramp=1u

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
bhalf half 0 v={vddd/2}

* The clock runs from the start, as the receiver's clock does.
vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1020n 0 1020.1n {vddd})
rrst rst_src rst_n 1k

* 0.1 V differential DC through the 500 ohm legs, biased at vcm, so that a
* valid sample differs from the held samples of the ramp
vsp srcp vcm 0.05
rsp srcp inp 500
vsn srcn vcm -0.05
rsn srcn inn 500

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut inp inn outp outn vcm clk rst_n ten tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 frame
+ vdda vddd 0 fa_channel
cadcp outp 0 1p
cadcn outn 0 1p

* differential output, a probe only
bout out 0 v = v(outp) - v(outn)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.tran 1n 2.4u uic
.meas tran t00 when v(frame)=v(half) td=1000n fall=1
.meas tran w00 find v(out) when v(frame)=v(half) td=1000n fall=1
.meas tran c00 find v(vcm) when v(frame)=v(half) td=1000n fall=1
.meas tran t01 when v(frame)=v(half) td=1000n fall=2
.meas tran w01 find v(out) when v(frame)=v(half) td=1000n fall=2
.meas tran c01 find v(vcm) when v(frame)=v(half) td=1000n fall=2
.meas tran t02 when v(frame)=v(half) td=1000n fall=3
.meas tran w02 find v(out) when v(frame)=v(half) td=1000n fall=3
.meas tran c02 find v(vcm) when v(frame)=v(half) td=1000n fall=3
.meas tran t03 when v(frame)=v(half) td=1000n fall=4
.meas tran w03 find v(out) when v(frame)=v(half) td=1000n fall=4
.meas tran c03 find v(vcm) when v(frame)=v(half) td=1000n fall=4
.meas tran t04 when v(frame)=v(half) td=1000n fall=5
.meas tran w04 find v(out) when v(frame)=v(half) td=1000n fall=5
.meas tran c04 find v(vcm) when v(frame)=v(half) td=1000n fall=5
.meas tran t05 when v(frame)=v(half) td=1000n fall=6
.meas tran w05 find v(out) when v(frame)=v(half) td=1000n fall=6
.meas tran c05 find v(vcm) when v(frame)=v(half) td=1000n fall=6

.end
