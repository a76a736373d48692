* ==============================================================================
* fa_vcm.sp   common-mode reference, replica inverter
* ==============================================================================
* A quarter of the integrator inverter at the same L, shorted input to output,
* so vcm sits at the integrators' trip point at every corner and the source
* bias feeds no common-mode current into them.

.subckt fa_vcm vcm vdda vss
xmn vcm vcm vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8.5 l=1.2 ad=2.47 as=2.47 pd=18.6 ps=18.6
xmp vcm vcm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30  l=1.3 nf=3 ad=5.80 as=5.80 pd=35.8 ps=35.8

* decoupling, 6.8 pF
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends fa_vcm
