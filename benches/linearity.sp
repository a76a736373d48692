* linearity: third harmonic at 0.6 Vpp differential output
* ==============================================================================
* linearity.sp   HD3 of the channel at 312.5 kHz
* ==============================================================================
* Two records of the 312.5 kHz tone, at 0.45 and 0.75 Vpp differential input,
* bracket 0.6 Vpp at the output at every corner (the gain moves by about
* 2 dB with the resistor and capacitor corners). HD3 is read at 0.6 Vpp out
* between them. The co-simulated sequencer runs once per ngspice process, so
* the amplitude cannot be set by a second run.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc
.include test_pins_low.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param tref=655n tb=652n tc=3852n
.param alow=0.225 ahigh=0.375
bsig sig 0 v = (alow * (u(time-tb) - u(time-tc)) + ahigh * u(time-tc)) * cos(pi2*312.5k*(time-tref))

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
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

.end
