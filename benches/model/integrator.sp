* model integrator: trip points, Z_vg, C_f and gain of fa_integrator
* ==============================================================================
* integrator.sp   trip points, Z_vg, C_f and gain of both halves
* ==============================================================================
* Block deck of the model bench, run by tools/fa_model.py with the corner's
* header and cells. Both halves are released from reset and fed 60 uA through
* 10 kOhm for 100 ns, +0.3 V of output swing on one half and -0.3 V on the
* other, and then the other way round. The charge that entered each virtual
* ground, over the change of the voltage across C_f, is C_f, and the output
* step over the inverter's input step is its gain. Taking the difference of
* the two pulses removes the reset gate's charge.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
.param step=0.6

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
xvcm vcm vdda 0 fa_vcm

* ------------------------------------------------------------------------------
* Reset and input steps
* ------------------------------------------------------------------------------
vrst  rst  0 pwl(0 {vddd} 100n {vddd} 100.1n 0 230n 0 230.1n {vddd} 330n {vddd} 330.1n 0)
vrstb rstb 0 pwl(0 0 100n 0 100.1n {vddd} 230n {vddd} 230.1n 0 330n 0 330.1n {vddd})
vstep in 0 pwl(0 0 110n 0 110.1n {step} 210n {step} 210.1n 0 340n 0 340.1n {-step} 440n {-step} 440.1n 0)

bsp srcp 0 v = v(vcm) + v(in)
bsn srcn 0 v = v(vcm) - v(in)
rsp srcp legp 10k
rsn srcn legn 10k
vmp legp vgp 0
vmn legn vgn 0

* ------------------------------------------------------------------------------
* Integrators
* ------------------------------------------------------------------------------
xintp vgp outp rst rstb vdda 0 fa_integrator
xintn vgn outn rst rstb vdda 0 fa_integrator
csp outp 0 1p
csn outn 0 1p

* for Z_vg only
iac 0 vgp dc 0 ac 1

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Gear integration, because trapezoidal ringing after a gate edge holds a
* false current in the ideal sources until the next clock edge.
.option method=gear

.control
op
let vcm_v  = v(vcm)
let trip_p = v(vgp) - v(vcm)
let trip_n = v(vgn) - v(vcm)
print vcm_v trip_p trip_n

ac lin 1 10meg 10meg
let zvg_ohm = mag(v(vgp))
print zvg_ohm

tran 50p 460n
meas tran q_p1   integ i(vmp) from=105n to=225n
meas tran q_n1   integ i(vmn) from=105n to=225n
meas tran q_p2   integ i(vmp) from=335n to=455n
meas tran q_n2   integ i(vmn) from=335n to=455n
meas tran o_p10  find v(outp) at=105n
meas tran o_p11  find v(outp) at=225n
meas tran o_n10  find v(outn) at=105n
meas tran o_n11  find v(outn) at=225n
meas tran o_p20  find v(outp) at=335n
meas tran o_p21  find v(outp) at=455n
meas tran o_n20  find v(outn) at=335n
meas tran o_n21  find v(outn) at=455n
meas tran v_p10  find v(xintp.vi) at=105n
meas tran v_p11  find v(xintp.vi) at=225n
meas tran v_n10  find v(xintn.vi) at=105n
meas tran v_n11  find v(xintn.vi) at=225n
meas tran v_p20  find v(xintp.vi) at=335n
meas tran v_p21  find v(xintp.vi) at=455n
meas tran v_n20  find v(xintn.vi) at=335n
meas tran v_n21  find v(xintn.vi) at=455n
.endc

.end
