* bias: inverter bias against the peak DAC current at 0.6 Vpp output
* ==============================================================================
* bias.sp   integrator bias over peak DAC leg current
* ==============================================================================
* The channel runs the table on a DC input of 0.3 V differential, the peak of
* a 312.5 kHz tone at 0.6 Vpp output and 0 dB, which is near constant over a
* window. The leg currents over the two full-scale slots are scaled by the
* held output to exactly 0.3 V, so that the corner's gain does not move the
* figure. A lone fa_integrator held in reset on its own supply gives the
* inverter's bias at the trip point.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc
.include test_pins_low.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vsig sig 0 0.3

* ------------------------------------------------------------------------------
* Lone integrator in reset
* ------------------------------------------------------------------------------
vbias vdda_bias 0 {vdd}
vrsthi rst_hi 0 {vddd}
xbias vg_bias out_bias rst_hi 0 vdda_bias 0 fa_integrator
cbias out_bias 0 1p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Window 1 holds code 255 in slots 7 and 8, from 342.7 to 367.7 ns at tt.
* The averages leave 1.3 ns at each end for the corner's edge shift.
.tran 1n 470n uic
.meas tran w01 find v(out) when v(frame)=v(half) td=450n fall=1
.meas tran ileg_p avg i(vmp) from=344n to=366.4n
.meas tran ileg_n avg i(vmn) from=344n to=366.4n
.meas tran ibias avg i(vbias) from=100n to=470n
.meas tran inverter_ua param='-ibias * 1e6'
.meas tran output_v param='w01'
.meas tran peak_dac_ua param='max(abs(ileg_p), abs(ileg_n)) * 0.3 / abs(w01) * 1e6'
.meas tran ratio param='inverter_ua / peak_dac_ua'

.end
