* dac: bit weights of fa_dac from its port currents at DC
* ==============================================================================
* dac.sp   DC bit weights of fa_dac
* ==============================================================================
* Each bit is turned on alone and its conductance is read as the change of the
* differential current through the virtual-ground ports vgp and vgn from code
* 0. The weights are normalised to a 255 LSB sum and compared with binary. The
* ports sit at the common mode of fa_vcm, the replica of the integrators' trip
* point, because the switches' share of each branch depends on it (0.22 LSB
* more error at ss_cold with the virtual grounds at vdd/2).

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include ../cir/fa_dac.sp
.include ../cir/fa_vcm.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
.param swing=0.05 vground={vdd/2}
.param on0=0 on1=0 on2=0 on3=0 on4=0 on5=0 on6=0 on7=0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdda  vdda   0 {vdd}
vvg   vg     0 {vground}
vxp   xpsrc  0 {vground + swing}
vxn   xnsrc  0 {vground - swing}

* 0 V sources on the ports. The bit currents are read on the virtual-ground
* side: a clear string conducts from x into vd, which sits at the virtual
* grounds' voltage here, so setting a string bit moves its current from vd to
* vg and leaves the current into x nearly as it was.
vixp  xpsrc  xp  0
vixn  xnsrc  xn  0
vivgp vgp    vg  0
vivgn vgn    vg  0

* gate lines, on at vddd
vg7  g7  0 {on7*vddd}
vg6  g6  0 {on6*vddd}
vg5  g5  0 {on5*vddd}
vg4  g4  0 {on4*vddd}
vg3  g3  0 {on3*vddd}
vg2  g2  0 {on2*vddd}
vg1  g1  0 {on1*vddd}
vg0  g0  0 {on0*vddd}
vgb7 gb7 0 {(1-on7)*vddd}
vgb6 gb6 0 {(1-on6)*vddd}
vgb5 gb5 0 {(1-on5)*vddd}
vgb4 gb4 0 {(1-on4)*vddd}
vgb3 gb3 0 {(1-on3)*vddd}
vgb2 gb2 0 {(1-on2)*vddd}
vgb1 gb1 0 {(1-on1)*vddd}
vgb0 gb0 0 {(1-on0)*vddd}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xref vcm vdda 0 fa_vcm
xdut xp vgp xn vgn g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdda 0 fa_dac

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Vectors die with their plot at each reset, so the currents are kept in
* control variables and gathered into vectors after the last run.
.control
op
set bias = $&v(vcm)
alterparam vground = $bias
reset
op
set zero_p = $&i(vivgp)
set zero_n = $&i(vivgn)
set bits_p = ( )
set bits_n = ( )
foreach bit 0 1 2 3 4 5 6 7
  alterparam on$bit=1
  reset
  op
  let step_p = i(vivgp) - $zero_p
  let step_n = $zero_n - i(vivgn)
  set bits_p = ( $bits_p $&step_p )
  set bits_n = ( $bits_n $&step_n )
  alterparam on$bit=0
end

let current_p = vector(8)
let current_n = vector(8)
let index = 0
foreach value $bits_p
  let current_p[index] = $value
  let index = index + 1
end
let index = 0
foreach value $bits_n
  let current_n[index] = $value
  let index = index + 1
end

* weights in LSB, against 1, 2, 4 ... 128
let binary = 2 ^ vector(8)
let both = current_p + current_n
let weights = 255 * both / (8 * mean(both))
let weights_p = 255 * current_p / (8 * mean(current_p))
let weights_n = 255 * current_n / (8 * mean(current_n))
print weights weights_p weights_n
let weight_error_lsb = maximum(abs(weights - binary))
let error_p = maximum(abs(weights_p - binary))
let error_n = maximum(abs(weights_n - binary))
let half_weight_error_lsb = (error_p + error_n + abs(error_p - error_n)) / 2
print weight_error_lsb
let vground_v = $bias
print vground_v
print half_weight_error_lsb
.endc

.end
