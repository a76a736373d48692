* model strings: admittance of each string of fa_dac at 20.625 MHz
* ==============================================================================
* strings.sp   admittance of each DAC string against frequency
* ==============================================================================
* Block deck of the model bench, run by tools/fa_model.py with the corner's
* header and cells. Five copies of the DAC see the same differential input
* around vcm with their virtual grounds held at vcm. In copy b the string of
* bit b is on alone, and in copy off every bit is off. The virtual-ground
* current of a copy less that of copy off is the string's own current, and
* its ratio to the same at 1 kHz is the string's response, which the model's
* ladder of that string is fitted to.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vhigh high 0 {vddd}
xvcm vcm vdda 0 fa_vcm
evg ref 0 vcm 0 1

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
vxp xp ref dc 0 ac 0.5
vxn xn ref dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* DAC copies
* ------------------------------------------------------------------------------
xdac0 xp vgp0 xn vgn0 0 0 0 0 0 0 0 high high high high high high high high 0 vdda 0 fa_dac
xdac1 xp vgp1 xn vgn1 0 0 0 0 0 0 high 0 high high high high high high 0 high vdda 0 fa_dac
xdac2 xp vgp2 xn vgn2 0 0 0 0 0 high 0 0 high high high high high 0 high high vdda 0 fa_dac
xdac3 xp vgp3 xn vgn3 0 0 0 0 high 0 0 0 high high high high 0 high high high vdda 0 fa_dac
xdacf xp vgpf xn vgnf 0 0 0 0 0 0 0 0 high high high high high high high high vdda 0 fa_dac

vmp0 vgp0 ref 0
vmn0 vgn0 ref 0
vmp1 vgp1 ref 0
vmn1 vgn1 ref 0
vmp2 vgp2 ref 0
vmn2 vgn2 ref 0
vmp3 vgp3 ref 0
vmn3 vgn3 ref 0
vmpf vgpf ref 0
vmnf vgnf ref 0

* differential virtual-ground current of each copy less copy off
bs0 s0 0 v = (i(vmp0) - i(vmn0) - i(vmpf) + i(vmnf)) / 2
bs1 s1 0 v = (i(vmp1) - i(vmn1) - i(vmpf) + i(vmnf)) / 2
bs2 s2 0 v = (i(vmp2) - i(vmn2) - i(vmpf) + i(vmnf)) / 2
bs3 s3 0 v = (i(vmp3) - i(vmn3) - i(vmpf) + i(vmnf)) / 2

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* ngspice saves nothing for vr() and vi() measures by itself
.save v(s0) v(s1) v(s2) v(s3)
.ac lin 3 1k 20.625meg
.meas ac f_low_hz  param='1k'
.meas ac f_high_hz param='20.625meg'
.meas ac re_low_0  find vr(s0) at=1k
.meas ac im_low_0  find vi(s0) at=1k
.meas ac re_high_0 find vr(s0) at=20.625meg
.meas ac im_high_0 find vi(s0) at=20.625meg
.meas ac re_low_1  find vr(s1) at=1k
.meas ac im_low_1  find vi(s1) at=1k
.meas ac re_high_1 find vr(s1) at=20.625meg
.meas ac im_high_1 find vi(s1) at=20.625meg
.meas ac re_low_2  find vr(s2) at=1k
.meas ac im_low_2  find vi(s2) at=1k
.meas ac re_high_2 find vr(s2) at=20.625meg
.meas ac im_high_2 find vi(s2) at=20.625meg
.meas ac re_low_3  find vr(s3) at=1k
.meas ac im_low_3  find vi(s3) at=1k
.meas ac re_high_3 find vr(s3) at=20.625meg
.meas ac im_high_3 find vi(s3) at=20.625meg

.end
