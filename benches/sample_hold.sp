* sample_hold: turn-off error and pedestal of the track gate in the channel
* ==============================================================================
* sample_hold.sp   turn-off error of fa_sample_hold
* ==============================================================================
* A DC input of 0.6 V differential that changes sign in every reset slot
* moves each integrator output by about 0.3 V either side of its trip point,
* so every track slot starts from a step of about 0.6 V and the held levels
* span the 0.6 to 1.2 V output range at tt.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc
.include test_pins_low.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Sign changes at 50 ns + n 200 ns, in the reset slot, where the code is zero
vsig sig 0 pulse(-0.6 0.6 50n 100p 100p 199.8n 400n)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Windows 1 and 2, after the warm-up window. Track turns on near 436.4 and
* 636.4 ns and off near 448.9 and 648.9 ns, within 0.2 ns over the corners.
* Half a is intp onto outn, half b intn onto outp. The previous sample and
* the integrator's value are read before track-on, the tracked value just
* before track-off and the held value 5 ns after it.
.tran 1n 660n uic

.meas tran pa1 find v(xdut.intp) at=436n
.meas tran pb1 find v(xdut.intn) at=436n
.meas tran sa1 find v(outn) at=436n
.meas tran sb1 find v(outp) at=436n
.meas tran ta1 find v(outn) at=448.6n
.meas tran tb1 find v(outp) at=448.6n
.meas tran ha1 find v(outn) at=453.9n
.meas tran hb1 find v(outp) at=453.9n

.meas tran pa2 find v(xdut.intp) at=636n
.meas tran pb2 find v(xdut.intn) at=636n
.meas tran sa2 find v(outn) at=636n
.meas tran sb2 find v(outp) at=636n
.meas tran ta2 find v(outn) at=648.6n
.meas tran tb2 find v(outp) at=648.6n
.meas tran ha2 find v(outn) at=653.9n
.meas tran hb2 find v(outp) at=653.9n

* gate skew at track-off, trkb after trk
.meas tran trk_off  when v(xdut.trk)=v(half)  fall=1 td=440n
.meas tran trkb_off when v(xdut.trkb)=v(half) rise=1 td=440n
.meas tran skew_ps param='(trkb_off - trk_off) * 1e12'

* held levels
.meas tran low_v  param='min(min(ta1, tb1), min(ta2, tb2))'
.meas tran high_v param='max(max(ta1, tb1), max(ta2, tb2))'

* gain of held over tracked differential values, both windows
.meas tran error_pct param='100 * ((hb1 - ha1) + (ha2 - hb2)) / ((tb1 - ta1) + (ta2 - tb2)) - 100'
.meas tran pedestal_mv param='250 * ((ha1 - ta1) + (hb1 - tb1) + (ha2 - ta2) + (hb2 - tb2))'

* Settling, the worst tracking error against the integrator's value before
* track-on, over the step from the previous held value
.meas tran settle_a1 param='abs(ta1 - pa1) / abs(pa1 - sa1)'
.meas tran settle_b1 param='abs(tb1 - pb1) / abs(pb1 - sb1)'
.meas tran settle_a2 param='abs(ta2 - pa2) / abs(pa2 - sa2)'
.meas tran settle_b2 param='abs(tb2 - pb2) / abs(pb2 - sb2)'
.meas tran settle_pct param='100 * max(max(settle_a1, settle_b1), max(settle_a2, settle_b2))'

.end
