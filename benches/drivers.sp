* drivers: non-overlap, bit skew and code hold of the gate drivers in the channel
* ==============================================================================
* drivers.sp   phase non-overlap, DAC bit skew and code hold
* ==============================================================================
* Window 1 holds test code 255, so every bit turns on in slot 1 and off in
* slot 15 together. A gate is counted on from the first of its two edges and
* off from the last.
*
* The sequencer changes its codes after the same rising edge on which the code
* flip-flops capture them, so the old code must stay at D until the masters
* have closed. A master is closed only once clk has risen (its pfet off) and
* clkn has fallen (its nfet off), and clkn trails clk by one inverter, so the
* later of the two half-supply crossings is taken as the closing instant.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
vsig sig 0 0

* test pin high and test code 255 from the start
vten ten_src 0 pwl(0 0 100n 0 100.2n {vddd})
rten ten_src ten 1k
vcode code 0 {vddd}
rtc7 code tc7 1k
rtc6 code tc6 1k
rtc5 code tc5 1k
rtc4 code tc4 1k
rtc3 code tc3 1k
rtc2 code tc2 1k
rtc1 code tc1 1k
rtc0 code tc0 1k

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Window 1: reset from 248.75 ns, codes from 267.5 ns to 442.5 ns
.tran 1n 470n uic
.meas tran trkf  when v(xdut.trk)=v(half)  fall=1 td=245n
.meas tran trkbr when v(xdut.trkb)=v(half) rise=1 td=245n
.meas tran rstr  when v(xdut.rst)=v(half)  rise=1 td=245n
.meas tran rstbf when v(xdut.rstb)=v(half) fall=1 td=245n
.meas tran rstf  when v(xdut.rst)=v(half)  fall=1 td=255n
.meas tran rstbr when v(xdut.rstb)=v(half) rise=1 td=255n
.meas tran gr0 when v(xdut.g0)=v(half) rise=1 td=262n
.meas tran bf0 when v(xdut.gb0)=v(half) fall=1 td=262n
.meas tran gf0 when v(xdut.g0)=v(half) fall=1 td=440n
.meas tran br0 when v(xdut.gb0)=v(half) rise=1 td=440n
.meas tran gr1 when v(xdut.g1)=v(half) rise=1 td=262n
.meas tran bf1 when v(xdut.gb1)=v(half) fall=1 td=262n
.meas tran gf1 when v(xdut.g1)=v(half) fall=1 td=440n
.meas tran br1 when v(xdut.gb1)=v(half) rise=1 td=440n
.meas tran gr2 when v(xdut.g2)=v(half) rise=1 td=262n
.meas tran bf2 when v(xdut.gb2)=v(half) fall=1 td=262n
.meas tran gf2 when v(xdut.g2)=v(half) fall=1 td=440n
.meas tran br2 when v(xdut.gb2)=v(half) rise=1 td=440n
.meas tran gr3 when v(xdut.g3)=v(half) rise=1 td=262n
.meas tran bf3 when v(xdut.gb3)=v(half) fall=1 td=262n
.meas tran gf3 when v(xdut.g3)=v(half) fall=1 td=440n
.meas tran br3 when v(xdut.gb3)=v(half) rise=1 td=440n
.meas tran gr4 when v(xdut.g4)=v(half) rise=1 td=262n
.meas tran bf4 when v(xdut.gb4)=v(half) fall=1 td=262n
.meas tran gf4 when v(xdut.g4)=v(half) fall=1 td=440n
.meas tran br4 when v(xdut.gb4)=v(half) rise=1 td=440n
.meas tran gr5 when v(xdut.g5)=v(half) rise=1 td=262n
.meas tran bf5 when v(xdut.gb5)=v(half) fall=1 td=262n
.meas tran gf5 when v(xdut.g5)=v(half) fall=1 td=440n
.meas tran br5 when v(xdut.gb5)=v(half) rise=1 td=440n
.meas tran gr6 when v(xdut.g6)=v(half) rise=1 td=262n
.meas tran bf6 when v(xdut.gb6)=v(half) fall=1 td=262n
.meas tran gf6 when v(xdut.g6)=v(half) fall=1 td=440n
.meas tran br6 when v(xdut.gb6)=v(half) rise=1 td=440n
.meas tran gr7 when v(xdut.g7)=v(half) rise=1 td=262n
.meas tran bf7 when v(xdut.gb7)=v(half) fall=1 td=262n
.meas tran gf7 when v(xdut.g7)=v(half) fall=1 td=440n
.meas tran br7 when v(xdut.gb7)=v(half) rise=1 td=440n
.meas tran track_to_reset_ps param='(min(rstr, rstbf) - max(trkf, trkbr)) * 1e12'
.meas tran bit_on param='min(min(gr0,bf0),min(min(gr1,bf1),min(min(gr2,bf2),min(min(gr3,bf3),min(min(gr4,bf4),min(min(gr5,bf5),min(min(gr6,bf6),min(gr7,bf7))))))))'
.meas tran reset_to_bit_ps param='(bit_on - max(rstf, rstbr)) * 1e12'
.meas tran spread_gr param='(max(gr0,max(gr1,max(gr2,max(gr3,max(gr4,max(gr5,max(gr6,gr7))))))) - min(gr0,min(gr1,min(gr2,min(gr3,min(gr4,min(gr5,min(gr6,gr7)))))))) * 1e12'
.meas tran spread_bf param='(max(bf0,max(bf1,max(bf2,max(bf3,max(bf4,max(bf5,max(bf6,bf7))))))) - min(bf0,min(bf1,min(bf2,min(bf3,min(bf4,min(bf5,min(bf6,bf7)))))))) * 1e12'
.meas tran spread_gf param='(max(gf0,max(gf1,max(gf2,max(gf3,max(gf4,max(gf5,max(gf6,gf7))))))) - min(gf0,min(gf1,min(gf2,min(gf3,min(gf4,min(gf5,min(gf6,gf7)))))))) * 1e12'
.meas tran spread_br param='(max(br0,max(br1,max(br2,max(br3,max(br4,max(br5,max(br6,br7))))))) - min(br0,min(br1,min(br2,min(br3,min(br4,min(br5,min(br6,br7)))))))) * 1e12'
.meas tran bit_skew_ps param='max(max(spread_gr, spread_bf), max(spread_gf, spread_br))'

* Code hold at the three code edges of windows 1 and 2, where all eight D inputs
* change
.meas tran ck1  when v(clk)=v(half) rise=1 td=254n
.meas tran ckn1 when v(xdut.xdrv.clkn)=v(half) fall=1 td=254n
.meas tran dc7_1 when v(xdut.d_c7)=v(half) cross=1 td=254n
.meas tran dc6_1 when v(xdut.d_c6)=v(half) cross=1 td=254n
.meas tran dc5_1 when v(xdut.d_c5)=v(half) cross=1 td=254n
.meas tran dc4_1 when v(xdut.d_c4)=v(half) cross=1 td=254n
.meas tran dc3_1 when v(xdut.d_c3)=v(half) cross=1 td=254n
.meas tran dc2_1 when v(xdut.d_c2)=v(half) cross=1 td=254n
.meas tran dc1_1 when v(xdut.d_c1)=v(half) cross=1 td=254n
.meas tran dc0_1 when v(xdut.d_c0)=v(half) cross=1 td=254n
.meas tran hold1 param='(min(dc7_1, min(dc6_1, min(dc5_1, min(dc4_1, min(dc3_1, min(dc2_1, min(dc1_1, dc0_1))))))) - max(ck1, ckn1)) * 1e12'
.meas tran ck2  when v(clk)=v(half) rise=1 td=429n
.meas tran ckn2 when v(xdut.xdrv.clkn)=v(half) fall=1 td=429n
.meas tran dc7_2 when v(xdut.d_c7)=v(half) cross=1 td=429n
.meas tran dc6_2 when v(xdut.d_c6)=v(half) cross=1 td=429n
.meas tran dc5_2 when v(xdut.d_c5)=v(half) cross=1 td=429n
.meas tran dc4_2 when v(xdut.d_c4)=v(half) cross=1 td=429n
.meas tran dc3_2 when v(xdut.d_c3)=v(half) cross=1 td=429n
.meas tran dc2_2 when v(xdut.d_c2)=v(half) cross=1 td=429n
.meas tran dc1_2 when v(xdut.d_c1)=v(half) cross=1 td=429n
.meas tran dc0_2 when v(xdut.d_c0)=v(half) cross=1 td=429n
.meas tran hold2 param='(min(dc7_2, min(dc6_2, min(dc5_2, min(dc4_2, min(dc3_2, min(dc2_2, min(dc1_2, dc0_2))))))) - max(ck2, ckn2)) * 1e12'
.meas tran ck3  when v(clk)=v(half) rise=1 td=454n
.meas tran ckn3 when v(xdut.xdrv.clkn)=v(half) fall=1 td=454n
.meas tran dc7_3 when v(xdut.d_c7)=v(half) cross=1 td=454n
.meas tran dc6_3 when v(xdut.d_c6)=v(half) cross=1 td=454n
.meas tran dc5_3 when v(xdut.d_c5)=v(half) cross=1 td=454n
.meas tran dc4_3 when v(xdut.d_c4)=v(half) cross=1 td=454n
.meas tran dc3_3 when v(xdut.d_c3)=v(half) cross=1 td=454n
.meas tran dc2_3 when v(xdut.d_c2)=v(half) cross=1 td=454n
.meas tran dc1_3 when v(xdut.d_c1)=v(half) cross=1 td=454n
.meas tran dc0_3 when v(xdut.d_c0)=v(half) cross=1 td=454n
.meas tran hold3 param='(min(dc7_3, min(dc6_3, min(dc5_3, min(dc4_3, min(dc3_3, min(dc2_3, min(dc1_3, dc0_3))))))) - max(ck3, ckn3)) * 1e12'
.meas tran code_hold_ps param='min(hold1, min(hold2, hold3))'
.meas tran ivddd avg i(vddd) from=255n to=455n
.meas tran vddd_ua param='-ivddd * 1e6'

.end
