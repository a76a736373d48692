* integrator: virtual-ground impedance and bias of one half
* ==============================================================================
* integrator.sp   Z_vg and bias of fa_integrator
* ==============================================================================

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include ../cir/fa_integrator.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vrst rst  0 {vddd}
vrstb rstb 0 0
iin  0 vg dc 0 ac 1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* Held in reset, so the inverter sits at its trip point. There 1/g_m is the
* impedance that the DAC sees during integration too, because C_f is a short
* against the inverter's output resistance at the slot rate.
xdut vg out rst rstb vdda 0 fa_integrator
cload out 0 1p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
op
let bias_ua = -i(vdda) * 1e6
let trip_v = v(vg)
print bias_ua trip_v
ac lin 1 10meg 10meg
let zvg_ohm = mag(v(vg))
print zvg_ohm
.endc
.end
