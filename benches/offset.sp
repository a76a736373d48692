* offset: differential output offset with zero input
* ==============================================================================
* offset.sp   untrimmed differential output offset
* ==============================================================================

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc
.include test_pins_low.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vsig sig 0 0

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* One warm-up window, then the mean of windows 1 and 2, each sampled on the
* falling edge of frame in the window after
.tran 1n 680n uic
.meas tran w01 find v(out) when v(frame)=v(half) td=450n fall=1
.meas tran w02 find v(out) when v(frame)=v(half) td=650n fall=1
.meas tran offset_mv param='(w01 + w02) / 2 * 1000'

.end
