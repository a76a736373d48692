* ==============================================================================
* tones_record.inc   stimulus and samples of a tones record
* ==============================================================================
* The deck that includes this file sets the tone frequencies fwanted, fb0 to
* fb8 and fc2 to fc7.

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Records switch in the reset slot, where the code is zero.
* Differential peak amplitudes: stopband tones at 0.1 V each, the wanted tone
* at 0.06 Vpp output.
.param tref=655n tb=652n tc=3852n
.param ab=0.1 aw=0.03

bsig sig 0 v = (u(time-tb) - u(time-tc)) * ab * (
+   cos(pi2*fb0*(time-tref)) + sin(pi2*fb1*(time-tref)) + cos(pi2*fb2*(time-tref))
+ + sin(pi2*fb3*(time-tref)) + cos(pi2*fb4*(time-tref)) + sin(pi2*fb5*(time-tref))
+ + cos(pi2*fb6*(time-tref)) + sin(pi2*fb7*(time-tref)) + cos(pi2*fb8*(time-tref)))
+ + u(time-tc) * (aw * cos(pi2*fwanted*(time-tref)) + ab * (
+   sin(pi2*fb0*(time-tref)) + cos(pi2*fc2*(time-tref)) + sin(pi2*fc3*(time-tref))
+ + cos(pi2*fc4*(time-tref)) + sin(pi2*fc5*(time-tref)) + cos(pi2*fc6*(time-tref))
+ + sin(pi2*fc7*(time-tref)) + sin(pi2*fb8*(time-tref))))

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Sample of window w on the falling edge of frame in window w + 1
.tran 1n 7.08u uic
.meas tran w00 find v(out) when v(frame)=v(half) td=250n fall=1
.meas tran w01 find v(out) when v(frame)=v(half) td=450n fall=1
.meas tran w02 find v(out) when v(frame)=v(half) td=650n fall=1
.meas tran w03 find v(out) when v(frame)=v(half) td=850n fall=1
.meas tran w04 find v(out) when v(frame)=v(half) td=1050n fall=1
.meas tran w05 find v(out) when v(frame)=v(half) td=1250n fall=1
.meas tran w06 find v(out) when v(frame)=v(half) td=1450n fall=1
.meas tran w07 find v(out) when v(frame)=v(half) td=1650n fall=1
.meas tran w08 find v(out) when v(frame)=v(half) td=1850n fall=1
.meas tran w09 find v(out) when v(frame)=v(half) td=2050n fall=1
.meas tran w10 find v(out) when v(frame)=v(half) td=2250n fall=1
.meas tran w11 find v(out) when v(frame)=v(half) td=2450n fall=1
.meas tran w12 find v(out) when v(frame)=v(half) td=2650n fall=1
.meas tran w13 find v(out) when v(frame)=v(half) td=2850n fall=1
.meas tran w14 find v(out) when v(frame)=v(half) td=3050n fall=1
.meas tran w15 find v(out) when v(frame)=v(half) td=3250n fall=1
.meas tran w16 find v(out) when v(frame)=v(half) td=3450n fall=1
.meas tran w17 find v(out) when v(frame)=v(half) td=3650n fall=1
.meas tran w18 find v(out) when v(frame)=v(half) td=3850n fall=1
.meas tran w19 find v(out) when v(frame)=v(half) td=4050n fall=1
.meas tran w20 find v(out) when v(frame)=v(half) td=4250n fall=1
.meas tran w21 find v(out) when v(frame)=v(half) td=4450n fall=1
.meas tran w22 find v(out) when v(frame)=v(half) td=4650n fall=1
.meas tran w23 find v(out) when v(frame)=v(half) td=4850n fall=1
.meas tran w24 find v(out) when v(frame)=v(half) td=5050n fall=1
.meas tran w25 find v(out) when v(frame)=v(half) td=5250n fall=1
.meas tran w26 find v(out) when v(frame)=v(half) td=5450n fall=1
.meas tran w27 find v(out) when v(frame)=v(half) td=5650n fall=1
.meas tran w28 find v(out) when v(frame)=v(half) td=5850n fall=1
.meas tran w29 find v(out) when v(frame)=v(half) td=6050n fall=1
.meas tran w30 find v(out) when v(frame)=v(half) td=6250n fall=1
.meas tran w31 find v(out) when v(frame)=v(half) td=6450n fall=1
.meas tran w32 find v(out) when v(frame)=v(half) td=6650n fall=1
.meas tran w33 find v(out) when v(frame)=v(half) td=6850n fall=1
.meas tran w34 find v(out) when v(frame)=v(half) td=7050n fall=1

