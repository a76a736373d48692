* ==============================================================================
* fa_sample_hold.sp   track gate onto the ADC load, one half
* ==============================================================================
* Under 500 ohm over the 0.6 to 1.2 V output range at every corner (410 ohm
* worst, at 0.9 V and ss_cold), so tracking settles in slot 15 into 1 pF.

.subckt fa_sample_hold in out trk trkb vdda vss
xn in trk  out vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.90 as=5.80 pd=22.6 ps=45.2
xp in trkb out vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=52.6 ps=76.3
cwout out vss 20f  $ output trace, estimated
.ends fa_sample_hold
