* noise: held-state .noise of both channel halves for the input noise estimate
* ==============================================================================
* noise.sp   held-state noise of the channel halves
* ==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so every phase of the window is held still and analysed alone.
* tools/fa_noise.py combines the spectra written here into an estimate.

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
* Sources
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vhigh high 0 {vddd}

* held DAC code, one 0/1 source a bit
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
eg7  g7  0    b7 0 {vddd}
eg6  g6  0    b6 0 {vddd}
eg5  g5  0    b5 0 {vddd}
eg4  g4  0    b4 0 {vddd}
eg3  g3  0    b3 0 {vddd}
eg2  g2  0    b2 0 {vddd}
eg1  g1  0    b1 0 {vddd}
eg0  g0  0    b0 0 {vddd}
egb7 gb7 high b7 0 {-vddd}
egb6 gb6 high b6 0 {-vddd}
egb5 gb5 high b5 0 {-vddd}
egb4 gb4 high b4 0 {-vddd}
egb3 gb3 high b3 0 {-vddd}
egb2 gb2 high b2 0 {-vddd}
egb1 gb1 high b1 0 {-vddd}
egb0 gb0 high b0 0 {-vddd}

* reset and track phases
vbrst  brst  0 0
vbtrk  btrk  0 0
erst   rst   0    brst 0 {vddd}
erstb  rstb  high brst 0 {-vddd}
etrk   trk   0    btrk 0 {vddd}
etrkb  trkb  high btrk 0 {-vddd}

* 1 kOhm differential source biased at vcm, noise input vsig
vsig sig  0   dc 0 ac 1
bsp  srcp vcm v = v(sig) / 2
rsp  srcp inp {rsource}
bsn  srcn vcm v = -v(sig) / 2
rsn  srcn inn {rsource}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xvcm vcm vdda 0 fa_vcm
xdac inp vgp inn vgn g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdda 0 fa_dac
xintp vgp intp rst rstb vdda 0 fa_integrator
xintn vgn intn rst rstb vdda 0 fa_integrator
xshp intp outn trk trkb vdda 0 fa_sample_hold
xshn intn outp trk trkb vdda 0 fa_sample_hold
cadcp outp 0 1p
cadcn outn 0 1p

* DC bias of the integrators
* With reset off, C_f leaves each inverter without a DC operating point. A 1 GH
* inductor from vg to out shorts C_f at DC only, so every held state is
* linearised at the reset trip point, where integration starts. It resonates
* with C_f near 1 Hz and is an open circuit at every frequency analysed. It is
* noiseless, and a resistor would not serve, because the integrator's DC gain
* across it would rail the output on the few mV between vcm and the trip point.
lbiasp vgp intp {lbias}
lbiasn vgn intn {lbias}

* voltage across each C_f, taken differentially so that the common noise of
* vcm cancels as it does in the channel
ecfp cfp 0 xintp.vi intp 1
ecfn cfn 0 xintn.vi intn 1

* poly noise check, one DAC unit alone
ichk  0   chk dc 1u ac 1
xrchk chk 0   0   sky130_fd_pr__res_high_po w=0.35 l=49
btemp temp_c 0 v = temper

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* KLU, which the configuration sets for the transient benches, has no noise
* analysis, so this deck takes the Sparse solver back.
.option sparse

.control
set num_threads = 1
set wr_vecnames
set wr_singlescale

* poly resistor noise against 4kTR
op
let kelvin  = v(temp_c) + 273.15
let thermal = 4 * 1.380649e-23 * kelvin * v(chk) / 1u
set thermal = "$&thermal"
noise v(chk) ichk lin 2 1meg 2meg 1
setplot previous
let poly_noise_ratio = onoise_spectrum[0]^2 / $thermal
print poly_noise_ratio

* integration, one held state a distinct code
* The code list must hold every code of the table, which fa_noise.py checks.
foreach code 4 18 46 92 153 215 255
  let c = $code
  alter vb7 dc = floor(c / 128) - 2 * floor(c / 256)
  alter vb6 dc = floor(c / 64) - 2 * floor(c / 128)
  alter vb5 dc = floor(c / 32) - 2 * floor(c / 64)
  alter vb4 dc = floor(c / 16) - 2 * floor(c / 32)
  alter vb3 dc = floor(c / 8) - 2 * floor(c / 16)
  alter vb2 dc = floor(c / 4) - 2 * floor(c / 8)
  alter vb1 dc = floor(c / 2) - 2 * floor(c / 4)
  alter vb0 dc = c - 2 * floor(c / 2)
  noise v(cfp, cfn) vsig dec 10 10k 30g 1
  setplot previous
  wrdata noise_code{$code}.txt all
end

* track, code 0, sampled onto the ADC loads
alter vb7 dc = 0
alter vb6 dc = 0
alter vb5 dc = 0
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vbtrk dc = 1
noise v(outp, outn) vsig dec 10 10k 30g 1
setplot previous
wrdata noise_track.txt all

* reset, code 0, left on C_f when reset opens
alter vbtrk dc = 0
alter vbrst dc = 1
noise v(cfp, cfn) vsig dec 10 10k 30g 1
setplot previous
wrdata noise_reset.txt all
.endc

.end
