* ==============================================================================
* harness.inc   supplies, clock, reset, source and loads of the channel
* ==============================================================================
* The deck that includes this file defines the differential source voltage on
* node sig and drives the test pins (ten, tc7 to tc0). Decks start their
* transient with uic, because at some mismatch samples the DC operating point
* fails and ngspice's transient fallback swallows the tester's digital
* events. The warm-up window covers the power-up.

.include ../cir/fa_channel.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
.param pi2=6.283185307179586
* Source common mode against vcm, 0 in every bench of the sign-off
.param source_cm=0

* ------------------------------------------------------------------------------
* Supplies and logic inputs
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
bhalf half 0 v={vddd/2}

vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
* Window n starts its reset slot at 48.75 ns + n 200 ns: rst_n is released
* at 20 ns, the sequencer leaves reset two edges later, the drivers retime
* the phases half a cycle after that, and the codes follow half a slot later.
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vddd})
rrst rst_src rst_n 1k

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* 1 kOhm differential source, 500 ohm a leg, biased at vcm plus source_cm.
* The 0 V sources read the leg currents.
bsp srcp vcm v = {source_cm} + v(sig) / 2
rsp srcp legp 500
vmp legp inp 0
bsn srcn vcm v = {source_cm} - v(sig) / 2
rsn srcn legn 500
vmn legn inn 0

* ------------------------------------------------------------------------------
* Channel and ADC loads
* ------------------------------------------------------------------------------
xdut inp inn outp outn vcm clk rst_n ten tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 frame
+ vdda vddd 0 fa_channel
cadcp outp 0 1p
cadcn outn 0 1p

* differential output, a probe only
bout out 0 v = v(outp) - v(outn)
