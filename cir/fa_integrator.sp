* ==============================================================================
* fa_integrator.sp   self-biased inverter integrator, one half
* ==============================================================================

.subckt fa_integrator vg out rst rstb vdda vss

* ------------------------------------------------------------------------------
* Input resistor
* ------------------------------------------------------------------------------
* About 125 ohm in series with the inverter's 1/g_m keeps Z_vg above 200 ohm
* with fast devices at -20 C and 1.98 V, where the inverter carries 1.1 mA,
* while the inverter still carries five times the peak DAC current at
* ss_cold. No DC current flows in it.
xrs vg vi sky130_fd_pr__res_generic_po w=1 l=2.5

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
* Low-Vt, because standard thresholds add to about 1.6 V and starve it at
* ss_cold. W L of 43 and 164 um2 for trip-point matching. About 0.61 mA and
* 1/g_m of 175 ohm at tt.
xmn out vi vss  vss  sky130_fd_pr__nfet_01v8_lvt w=36  l=1.2 nf=4  ad=5.22  as=7.83  pd=42.6  ps=63.1
xmp out vi vdda vdda sky130_fd_pr__pfet_01v8_lvt w=126 l=1.3 nf=14 ad=18.27 as=20.88 pd=138.1 ps=157.4

* ------------------------------------------------------------------------------
* Feedback capacitor
* ------------------------------------------------------------------------------
* C_f of 12 MIM units, 20.4 pF in all, top plate (c0) on the virtual ground.
* It sets 0 dB at 312.5 kHz with the coefficient table.
xc1  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc2  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc3  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc4  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc5  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc6  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc7  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc8  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc9  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc10 vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc11 vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc12 vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* ------------------------------------------------------------------------------
* Reset gate
* ------------------------------------------------------------------------------
* Under 80 ohm at the trip point at every corner (about 70 ohm at ss_cold,
* where the low-Vt pfet barely conducts).
xrn vi rst  out vss  sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.70 as=11.60 pd=69.8 ps=91.2
xrp vi rstb out vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.70 as=11.60 pd=69.8 ps=91.2

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
cwvi  vi  vss 40f   $ gate, reset and plate wiring
cwout out vss 200f  $ MIM bottom plate to substrate and output trace

.ends fa_integrator
