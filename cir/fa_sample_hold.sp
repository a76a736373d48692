* ==============================================================================
* fa_sample_hold.sp   track gate onto the ADC load, one half
* ==============================================================================

.subckt fa_sample_hold in out trk trkb vdda vss

* ------------------------------------------------------------------------------
* Track gate
* ------------------------------------------------------------------------------
* Half the gate area that a 500 ohm switch needs, because the channel charge
* dumped at turn-off scales with it. Under 1 kOhm over the 0.6 to 1.2 V
* output range (970 ohm worst, at 0.9 V and ss_cold), which still settles
* into 1 pF about twelve time constants inside the track slot. The p-device
* is low-Vt, since a standard pfet is off near 0.9 V at ss_cold.
xn in trk  out vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.90 pd=10.58 ps=21.16
xp in trkb out vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* ------------------------------------------------------------------------------
* Dummy switches
* ------------------------------------------------------------------------------
* Half-size copies on the output, shorted source to drain and driven by the
* opposite phase, so that each takes up the half of its partner's channel
* charge that lands on the load. The n and p charges add in the
* signal-dependent part, so a balanced gate alone would not cancel it.
xdn out trkb out vss  sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp out trk  out vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

cwout out vss 20f  $ output trace, estimated
.ends fa_sample_hold
