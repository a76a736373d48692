* stability: loop gain of the integrator in reset and in integration, and of fa_vcm
* ==============================================================================
* stability.sp   phase margin of the three feedback loops
* ==============================================================================
* Loop gain by Tian's method. Each loop is cut by a series voltage probe and
* a shunt current probe at the same point, and the circuit is built twice,
* once for each probe, so that one AC analysis gives both responses.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include ../cir/fa_dac.sp
.include ../cir/fa_integrator.sp
.include ../cir/fa_sample_hold.sp
.include ../cir/fa_vcm.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param rsource = 500
.param lbias   = 1e9

* ------------------------------------------------------------------------------
* Cut copies of the loops
* ------------------------------------------------------------------------------
* fa_integrator and fa_vcm with the inverter gates taken out to a port of
* their own (gate). The cut is placed at the inverter input because every
* loop path, through the reset gate, C_f and the drain-gate overlap alike,
* passes through the gates there, and no loop closes inside the cut. Apart
* from the cut these copies must stay equal to the cells, which the
* equivalence runs below check at every corner.

.subckt stb_integrator vg out rst rstb vdda vss vi gate
xrs vg vi sky130_fd_pr__res_generic_po w=1 l=2.5
xmn out gate vss  vss  sky130_fd_pr__nfet_01v8_lvt w=36  l=1.2 nf=4  ad=5.22  as=7.83  pd=42.6  ps=63.1
xmp out gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=126 l=1.3 nf=14 ad=18.27 as=20.88 pd=138.1 ps=157.4
xc1  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc2  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc3  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc4  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc5  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc6  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc7  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc8  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc9  vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc10 vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc11 vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc12 vi out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xrn vi rst  out vss  sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.70 as=11.60 pd=69.8 ps=91.2
xrp vi rstb out vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.70 as=11.60 pd=69.8 ps=91.2
cwvi  vi  vss 40f
cwout out vss 200f
.ends stb_integrator

.subckt stb_vcm vcm gate vdda vss
xmn vcm gate vss  vss  sky130_fd_pr__nfet_01v8_lvt w=8.5 l=1.2 ad=2.47 as=2.47 pd=18.6 ps=18.6
xmp vcm gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30  l=1.3 nf=3 ad=5.80 as=5.80 pd=35.8 ps=35.8
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends stb_vcm

* ------------------------------------------------------------------------------
* Loop circuits
* ------------------------------------------------------------------------------
* Each is the channel around the loop, both halves, with a 500 ohm source leg
* a half biased at vcm and 1 pF ADC loads. The p half carries the cut.

* slot 0: reset on, code 0, track off
.subckt stb_reset vi gate vdda high
xvcm vcm vdda 0 fa_vcm
rsp  vcm inp {rsource}
rsn  vcm inn {rsource}
xdac inp vgp inn vgn 0 0 0 0 0 0 0 0 high high high high high high high high vdda 0 fa_dac
xintp vgp intp high 0 vdda 0 vi gate stb_integrator
xintn vgn intn high 0 vdda 0 fa_integrator
xshp intp outn 0 high vdda 0 fa_sample_hold
xshn intn outp 0 high vdda 0 fa_sample_hold
cadcp outp 0 1p
cadcn outn 0 1p
.ends stb_reset

* slots 7 and 8: integration at code 255, track on as the worst load
* With reset off, C_f leaves the inverter without a DC operating point. A 1 GH
* inductor from vg to out shorts C_f at DC only, so the loop is linearised at
* the reset trip point, where integration starts. It resonates with C_f near
* 1 Hz and is an open circuit over the whole sweep. A large resistor would not
* serve, because the integrator's DC gain across it would rail the output on
* the few mV between vcm and the trip point.
.subckt stb_integrate vi gate vdda high
xvcm vcm vdda 0 fa_vcm
rsp  vcm inp {rsource}
rsn  vcm inn {rsource}
xdac inp vgp inn vgn high high high high high high high high 0 0 0 0 0 0 0 0 vdda 0 fa_dac
xintp vgp intp 0 high vdda 0 vi gate stb_integrator
xintn vgn intn 0 high vdda 0 fa_integrator
lbiasp vgp intp {lbias}
lbiasn vgn intn {lbias}
xshp intp outn high 0 vdda 0 fa_sample_hold
xshn intn outp high 0 vdda 0 fa_sample_hold
cadcp outp 0 1p
cadcn outn 0 1p
.ends stb_integrate

* slot 0 again, cut in fa_vcm, whose loop gain is highest at code 0
* because the DAC then draws no current from vcm
.subckt stb_reference vcm gate vdda high
xvcm vcm gate vdda 0 stb_vcm
rsp  vcm inp {rsource}
rsn  vcm inn {rsource}
xdac inp vgp inn vgn 0 0 0 0 0 0 0 0 high high high high high high high high vdda 0 fa_dac
xintp vgp intp high 0 vdda 0 fa_integrator
xintn vgn intn high 0 vdda 0 fa_integrator
xshp intp outn 0 high vdda 0 fa_sample_hold
xshn intn outp 0 high vdda 0 fa_sample_hold
cadcp outp 0 1p
cadcn outn 0 1p
.ends stb_reference

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vhigh high 0 {vddd}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* Probe pairs: vp* from the loop's return side (a) to the inverter gates
* (b), ip* into a. The first copy of each loop drives vp*, the second ip*.

xresetv ra_v rb_v vdda high stb_reset
vpresetv rb_v ra_v dc 0 ac 1
ipresetv 0    ra_v dc 0 ac 0
xreseti ra_i rb_i vdda high stb_reset
vpreseti rb_i ra_i dc 0 ac 0
ipreseti 0    ra_i dc 0 ac 1

xintegv ia_v ib_v vdda high stb_integrate
vpintegv ib_v ia_v dc 0 ac 1
ipintegv 0    ia_v dc 0 ac 0
xintegi ia_i ib_i vdda high stb_integrate
vpintegi ib_i ia_i dc 0 ac 0
ipintegi 0    ia_i dc 0 ac 1

xrefv ca_v cb_v vdda high stb_reference
vprefv cb_v ca_v dc 0 ac 1
iprefv 0    ca_v dc 0 ac 0
xrefi ca_i cb_i vdda high stb_reference
vprefi cb_i ca_i dc 0 ac 0
iprefi 0    ca_i dc 0 ac 1

* equivalence of the cut copies, probe shorted, against the cells
xcellr  er_vg  er_out high 0 vdda 0 fa_integrator
xcopyr  cr_vg  cr_out high 0 vdda 0 cr_vi cr_vi stb_integrator
iecellr 0 er_vg dc 0 ac 1
iecopyr 0 cr_vg dc 0 ac 1
xcelli  ei_vg  ei_out 0 high vdda 0 fa_integrator
xcopyi  ci_vg  ci_out 0 high vdda 0 ci_vi ci_vi stb_integrator
lcelli  ei_vg  ei_out {lbias}
lcopyi  ci_vg  ci_out {lbias}
iecelli 0 ei_vg dc 0 ac 1
iecopyi 0 ci_vg dc 0 ac 1
xcellv  ev_out vdda 0 fa_vcm
xcopyv  cv_out cv_out vdda 0 stb_vcm
iecellv 0 ev_out dc 0 ac 1
iecopyv 0 cv_out dc 0 ac 1

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* T = (Tv Ti - 1) / (Tv + Ti + 2) holds for a bidirectional cut, with
* Tv = -v(a) / v(b) under voltage injection and Ti = i(a) / i(b) under
* current injection, each current flowing from the probe into its side.
* The phase margin of a unity crossing is 180 deg less the magnitude of the
* unwrapped phase of T there, and a loop's margin is its least over all its
* crossings, the rising one of the integration loop near 50 kHz included.
.control
set num_threads = 1
ac dec 20 1k 30g

* cut copies against the cells
let copy_error = vecmax(abs(v(cr_vg) - v(er_vg)) / abs(v(er_vg)))
let copy_error = vecmax(copy_error) + vecmax(abs(v(cr_out) - v(er_out)) / abs(v(er_out)))
let copy_error = copy_error + vecmax(abs(v(ci_vg) - v(ei_vg)) / abs(v(ei_vg)))
let copy_error = copy_error + vecmax(abs(v(ci_out) - v(ei_out)) / abs(v(ei_out)))
let copy_error = copy_error + vecmax(abs(v(cv_out) - v(ev_out)) / abs(v(ev_out)))
let copy_error = real(copy_error)
print copy_error

let n   = length(frequency)
let f   = real(frequency)
let big = 1e30

* loop gains
let tv = -v(ra_v) / v(rb_v)
let ti = -(1 + i(vpreseti)) / i(vpreseti)
let t_reset = (tv * ti - 1) / (tv + ti + 2)
let tv = -v(ia_v) / v(ib_v)
let ti = -(1 + i(vpintegi)) / i(vpintegi)
let t_integrate = (tv * ti - 1) / (tv + ti + 2)
let tv = -v(ca_v) / v(cb_v)
let ti = -(1 + i(vprefi)) / i(vprefi)
let t_vcm = (tv * ti - 1) / (tv + ti + 2)

let least = big
let valid = 1
foreach loop reset integrate vcm
  let t = t_{$loop}
  let lm = ln(abs(t))
  let ph = cph(t) * 180 / pi
  let lo = lm[0, n - 2]
  let hi = lm[1, n - 1]
  let hit = (lo * hi) lt 0
  let share = lo / (lo - hi + (hit eq 0))
  let phase = ph[0, n - 2] + share * (ph[1, n - 1] - ph[0, n - 2])
  let margin = 180 - abs(phase) + big * (1 - hit)
  let pm = vecmin(margin)
  let fx = exp(ln(f[0, n - 2]) + share * (ln(f[1, n - 1]) - ln(f[0, n - 2])))
  let ugf = vecmin(fx + big * ((margin eq pm) eq 0)) / 1e6
  if lm[n - 1] ge 0
    echo "error: loop $loop still has gain at the top of the sweep"
    let valid = 0
  else
    if vecmax(hit) eq 0
      let peak = vecmax(abs(t))
      echo "loop $loop: gain below unity everywhere, peak $&peak, so its margin is not defined"
    else
      let pm_{$loop}_deg = pm
      let ugf_{$loop}_mhz = ugf
      print pm_{$loop}_deg ugf_{$loop}_mhz
      if pm lt least
        let least = pm
      end
    end
  end
end

if copy_error gt 1e-6
  echo "error: the cut copies differ from the cells, so the margins are not printed as a figure"
  let valid = 0
end
if least ge big
  echo "error: no loop crosses unity"
  let valid = 0
end
if valid eq 1
  let phase_margin_deg = least
  print phase_margin_deg
end
.endc

.end
