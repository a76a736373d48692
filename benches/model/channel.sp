* model channel: 312.5 kHz and 20.625 MHz through the whole channel
* ==============================================================================
* channel.sp   transistor reference of the model's rejection
* ==============================================================================
* Block deck of the model bench, run by tools/fa_model.py with the corner's
* header and cells. One warm-up window and two zero-input windows give the
* offset, and then one 16-window record holds the wanted tone at 0.06 Vpp
* output (bin 1) and a 20.625 MHz tone of 0.2 V peak (alias bin 2). Each
* sample is taken on frame's falling edge in the next window.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include ../harness.inc
.include ../test_pins_low.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param tref=655n tstart=652n
.param aw=0.03 fwanted=312500
.param astop=0.2 fstop=20625000

bsig sig 0 v = u(time-tstart) * (aw * cos(pi2*fwanted*(time-tref))
+ + astop * cos(pi2*fstop*(time-tref)))

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.tran 1n 3.88u uic
.meas tran aw_v     param='aw'
.meas tran astop_v  param='astop'
.meas tran fw_hz    param='fwanted'
.meas tran fstop_hz param='fstop'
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

.end
