* power: analog supply power in normal operation
* ==============================================================================
* power.sp   mean vdda power of the channel
* ==============================================================================

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc
.include test_pins_low.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Wanted tone at 0.6 Vpp differential
.param tref=655n
bsig sig 0 v = 0.3 * cos(pi2*312.5k*(time-tref))

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Mean over windows 1 and 2, after the warm-up window
.tran 1n 655n uic
.meas tran ivdda avg i(vdda) from=255n to=655n
.meas tran analog_mw param='-ivdda * vdd * 1000'
.meas tran ivddd avg i(vddd) from=255n to=655n
.meas tran digital_mw param='-ivddd * vddd * 1000'

.end
