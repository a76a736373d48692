* ==============================================================================
* fa_drivers.sp   retiming flip-flops and gate buffers
* ==============================================================================
* The phase flip-flops take the falling clock edge and the code flip-flops the
* rising edge after it, so every DAC bit turns on 6 ns after reset is off and
* turns off 6 ns before track does. The phases take the sequencer's outputs
* half a cycle after they change, the codes a whole cycle. Every bit has the
* same flip-flop and buffers, and trims on the light lines keep all bit edges
* together.

.subckt fa_drivers vddd vss clk d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_reset d_track d_frame
+ g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 rst rstb trk trkb frame

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* The code flip-flops take clk as it comes, so that they sample well ahead of
* the sequencer's next change. clkn serves eleven flip-flops.
xclk1 clk clkn vddd vss fa_drv_inv wn=2 wp=4

* ------------------------------------------------------------------------------
* Code bits, rising edge
* ------------------------------------------------------------------------------
xb7 d_c7 clk  clkn g7 gb7 vddd vss fa_drv_bit
xb6 d_c6 clk  clkn g6 gb6 vddd vss fa_drv_bit
xb5 d_c5 clk  clkn g5 gb5 vddd vss fa_drv_bit
xb4 d_c4 clk  clkn g4 gb4 vddd vss fa_drv_bit
xb3 d_c3 clk  clkn g3 gb3 vddd vss fa_drv_bit
xb2 d_c2 clk  clkn g2 gb2 vddd vss fa_drv_bit
xb1 d_c1 clk  clkn g1 gb1 vddd vss fa_drv_bit
xb0 d_c0 clk  clkn g0 gb0 vddd vss fa_drv_bit

* ------------------------------------------------------------------------------
* Phases, falling edge
* ------------------------------------------------------------------------------
* Track turns off straight away.
xbt d_track clkn clk  trk trkb vddd vss fa_drv_bit

xbf d_frame clkn clk  frameb vddd vss fa_drv_flop
xif frameb frame vddd vss fa_drv_inv wn=1 wp=2

* Reset turns on only once its delayed copy agrees, well after track is off,
* and turns off at once.
xfr d_reset clkn clk  qr vddd vss fa_drv_flop
xr1 qr  rd1 vddd vss fa_drv_inv wn=0.42 wp=0.42 l=0.5
xr2 rd1 rd2 vddd vss fa_drv_inv wn=0.42 wp=0.42 l=0.5
xr3 rd2 rd3 vddd vss fa_drv_inv wn=0.42 wp=0.42 l=0.5
xr4 rd3 rd4 vddd vss fa_drv_inv wn=0.42 wp=0.42 l=0.5
xrn rd4 qr rsum vddd vss fa_drv_nor
xir rsum rstb vddd vss fa_drv_inv wn=2 wp=4
xjr rstb rst  vddd vss fa_drv_inv wn=4 wp=8

* ------------------------------------------------------------------------------
* Line trims
* ------------------------------------------------------------------------------
* MIM loads bring the light lines near bit 7's sixteen unit gates, so that the
* same buffers give the same edges, within 17.5 ps over the corners and their
* crossings. The g trims sit above an equal load, because bit 7's inverted
* gates hold back its falling edge at hot, low supply, which a linear trim
* cannot follow. The lines of bits 0 to 3 also carry the steer gates and
* their wiring, 8 to 14 fF a line, so their trims are that much smaller.
xcd6 g6 vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
xcd5 g5 vss sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0
xcd4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xcd3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=4.10 l=4.10
xcd2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25
xcd1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xcd0 g0 vss sky130_fd_pr__cap_mim_m3_1 w=4.00 l=4.00

xcb6 gb6 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcb5 gb5 vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xcb4 gb4 vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xcb3 gb3 vss sky130_fd_pr__cap_mim_m3_1 w=2.90 l=2.90
xcb2 gb2 vss sky130_fd_pr__cap_mim_m3_1 w=3.40 l=3.40
xcb1 gb1 vss sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xcb0 gb0 vss sky130_fd_pr__cap_mim_m3_1 w=3.20 l=3.20

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
cwclk  clk  vss 20f
cwclkn clkn vss 10f

.ends fa_drivers

* ------------------------------------------------------------------------------
* One gate line pair
* ------------------------------------------------------------------------------
* The flip-flop's inverted output sets g through one inverter and gb through
* two, so gb trails g by a small stage (40 to 110 ps, the most on the track
* line, which carries both track gates and their dummies).
.subckt fa_drv_bit d ck ckb g gb vddd vss
xf d  ck ckb qb vddd vss fa_drv_flop
xg qb g  vddd vss fa_drv_inv wn=6 wp=12
xa qb a  vddd vss fa_drv_inv wn=2 wp=4
xb a  gb vddd vss fa_drv_inv wn=6 wp=12
.ends fa_drv_bit

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt fa_drv_inv a y vddd vss wn=0.5 wp=1 l=0.15
xn y a vss  vss  sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends fa_drv_inv

* ------------------------------------------------------------------------------
* NOR of the inverted reset and its delayed copy
* ------------------------------------------------------------------------------
.subckt fa_drv_nor a b y vddd vss
xn1 y a vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2 y b vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp1 m a vddd vddd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y b m    vddd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fa_drv_nor

* ------------------------------------------------------------------------------
* Flip-flop, inverted output
* ------------------------------------------------------------------------------
* Two clocked inverters: the master follows d while ck is low, the slave
* passes it on while ck is high, so qb changes only after ck rises and never
* glitches at the edge. ckb is ck inverted.
.subckt fa_drv_flop d ck ckb qb vddd vss
xm1 m1  d   vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2 mb  ck  m1   vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm3 mb  ckb m2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 m2  d   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm5 m   mb  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm6 m   mb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 s1  m   vddd vddd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives 8/16 um of gates
xs2 qb  ckb s1   vddd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 qb  ck  s2   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 s2  m   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fa_drv_flop
