* passband: droop at 937.5 kHz against 312.5 kHz
* ==============================================================================
* passband.sp   passband droop of the channel
* ==============================================================================
* Both tones in one 16-window record, bins 1 and 3, after one warm-up window
* and two zero-input windows.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc
.include test_pins_low.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param tref=655n tb=652n
.param amp=0.1

bsig sig 0 v = u(time-tb) * amp * (cos(pi2*312.5k*(time-tref)) + sin(pi2*937.5k*(time-tref)))

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.tran 1n 3.88u uic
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
