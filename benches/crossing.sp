* crossing: start-up, bias, sample-and-hold, offset and drivers in one channel run
* ==============================================================================
* crossing.sp   short channel figures of one crossing in one run
* ==============================================================================
* The start-up of benches/startup.sp runs first. The windows after it carry
* the stimuli of benches/bias.sp, sample_hold.sp, offset.sp and drivers.sp,
* each measured as its own bench measures it, shifted by whole windows.
* Window k starts its reset slot at 1048.75 ns + k 200 ns.
*
*   Window   Input             Codes          Figure
*   0 to 5   0.1 V             table          settle_ns
*   6        0.3 V             table          warm-up of ratio
*   7        0.3 V             table          ratio
*   8        -0.6 V            table          error_pct
*   9        +0.6 V            table          error_pct
*   10, 11   0                 table          residue decays
*   12, 13   0                 table          offset_mv
*   14, 15   0                 test code 255  drivers
*
* Reset leaves part of each sample in the next one (about 5e-4 at ss_cold,
* Design notes, section 32, where the design review had estimated about 1 %),
* so the offset is taken behind two zero-input windows and the bias window
* follows a 0.3 V window as in its own bench.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include ../cir/fa_channel.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
.param tramp=1u

* ------------------------------------------------------------------------------
* Supplies, clock and reset
* ------------------------------------------------------------------------------
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
bhalf half 0 v={vddd/2}

vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1020n 0 1020.1n {vddd})
rrst rst_src rst_n 1k

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* The first step waits until the last start-up sample has been read, near
* 2261.4 ns, and comes before the first code of window 6 at 2267.5 ns. The
* others fall in reset slots, as in benches/sample_hold.sp.
vsig sig 0 pwl(0 0.1 2265n 0.1 2265.1n 0.3 2650n 0.3 2650.1n -0.6
+ 2850n -0.6 2850.1n 0.6 3050n 0.6 3050.1n 0)

bsp srcp vcm v = v(sig) / 2
rsp srcp legp 500
vmp legp inp 0
bsn srcn vcm v = -v(sig) / 2
rsn srcn legn 500
vmn legn inn 0

* ------------------------------------------------------------------------------
* Test pins
* ------------------------------------------------------------------------------
* High from window 13 on, so the sequencer takes test code 255 for windows 14
* and 15, and every D input of the code flip-flops changes at the three code
* edges where benches/drivers.sp measures their hold.
vtest test_src 0 pwl(0 0 3700n 0 3700.2n {vddd})
rten test_src ten 1k
rtc7 test_src tc7 1k
rtc6 test_src tc6 1k
rtc5 test_src tc5 1k
rtc4 test_src tc4 1k
rtc3 test_src tc3 1k
rtc2 test_src tc2 1k
rtc1 test_src tc1 1k
rtc0 test_src tc0 1k

* ------------------------------------------------------------------------------
* Channel and ADC loads
* ------------------------------------------------------------------------------
xdut inp inn outp outn vcm clk rst_n ten tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 frame
+ vdda vddd 0 fa_channel
cadcp outp 0 1p
cadcn outn 0 1p

bout out 0 v = v(outp) - v(outn)

* ------------------------------------------------------------------------------
* Lone integrator in reset
* ------------------------------------------------------------------------------
vbias vdda_bias 0 {vdd}
vrsthi rst_hi 0 {vddd}
xbias vg_bias out_bias rst_hi 0 vdda_bias 0 fa_integrator
cbias out_bias 0 1p

* ------------------------------------------------------------------------------
* Start-up, windows 0 to 5
* ------------------------------------------------------------------------------
* Only the names t00 to t05, w00 to w05 and c00 to c05 are read by the
* settle script, so no other measure takes such a name.
.tran 1n 4070n uic
.meas tran t00 when v(frame)=v(half) td=1000n fall=1
.meas tran w00 find v(out) when v(frame)=v(half) td=1000n fall=1
.meas tran c00 find v(vcm) when v(frame)=v(half) td=1000n fall=1
.meas tran t01 when v(frame)=v(half) td=1000n fall=2
.meas tran w01 find v(out) when v(frame)=v(half) td=1000n fall=2
.meas tran c01 find v(vcm) when v(frame)=v(half) td=1000n fall=2
.meas tran t02 when v(frame)=v(half) td=1000n fall=3
.meas tran w02 find v(out) when v(frame)=v(half) td=1000n fall=3
.meas tran c02 find v(vcm) when v(frame)=v(half) td=1000n fall=3
.meas tran t03 when v(frame)=v(half) td=1000n fall=4
.meas tran w03 find v(out) when v(frame)=v(half) td=1000n fall=4
.meas tran c03 find v(vcm) when v(frame)=v(half) td=1000n fall=4
.meas tran t04 when v(frame)=v(half) td=1000n fall=5
.meas tran w04 find v(out) when v(frame)=v(half) td=1000n fall=5
.meas tran c04 find v(vcm) when v(frame)=v(half) td=1000n fall=5
.meas tran t05 when v(frame)=v(half) td=1000n fall=6
.meas tran w05 find v(out) when v(frame)=v(half) td=1000n fall=6
.meas tran c05 find v(vcm) when v(frame)=v(half) td=1000n fall=6

* ------------------------------------------------------------------------------
* Bias, window 7
* ------------------------------------------------------------------------------
* benches/bias.sp shifted by 2200 ns
.meas tran bias_out find v(out) when v(frame)=v(half) td=2650n fall=1
.meas tran ileg_p avg i(vmp) from=2544n to=2566.4n
.meas tran ileg_n avg i(vmn) from=2544n to=2566.4n
.meas tran ibias avg i(vbias) from=2300n to=2670n
.meas tran inverter_ua param='-ibias * 1e6'
.meas tran peak_dac_ua param='max(abs(ileg_p), abs(ileg_n)) * 0.3 / abs(bias_out) * 1e6'
.meas tran ratio param='inverter_ua / peak_dac_ua'

* ------------------------------------------------------------------------------
* Sample-and-hold, windows 8 and 9
* ------------------------------------------------------------------------------
* benches/sample_hold.sp shifted by 2400 ns
.meas tran ta1 find v(outn) at=2848.6n
.meas tran tb1 find v(outp) at=2848.6n
.meas tran ha1 find v(outn) at=2853.9n
.meas tran hb1 find v(outp) at=2853.9n
.meas tran ta2 find v(outn) at=3048.6n
.meas tran tb2 find v(outp) at=3048.6n
.meas tran ha2 find v(outn) at=3053.9n
.meas tran hb2 find v(outp) at=3053.9n
.meas tran error_pct param='100 * ((hb1 - ha1) + (ha2 - hb2)) / ((tb1 - ta1) + (ta2 - tb2)) - 100'

* ------------------------------------------------------------------------------
* Offset, windows 12 and 13
* ------------------------------------------------------------------------------
* benches/offset.sp shifted by 3200 ns
.meas tran offset_a find v(out) when v(frame)=v(half) td=3650n fall=1
.meas tran offset_b find v(out) when v(frame)=v(half) td=3850n fall=1
.meas tran offset_mv param='(offset_a + offset_b) / 2 * 1000'

* ------------------------------------------------------------------------------
* Drivers, window 14
* ------------------------------------------------------------------------------
* benches/drivers.sp shifted by 3600 ns
.meas tran trkf  when v(xdut.trk)=v(half)  fall=1 td=3845n
.meas tran trkbr when v(xdut.trkb)=v(half) rise=1 td=3845n
.meas tran rstr  when v(xdut.rst)=v(half)  rise=1 td=3845n
.meas tran rstbf when v(xdut.rstb)=v(half) fall=1 td=3845n
.meas tran rstf  when v(xdut.rst)=v(half)  fall=1 td=3855n
.meas tran rstbr when v(xdut.rstb)=v(half) rise=1 td=3855n
.meas tran gr0 when v(xdut.g0)=v(half) rise=1 td=3862n
.meas tran bf0 when v(xdut.gb0)=v(half) fall=1 td=3862n
.meas tran gf0 when v(xdut.g0)=v(half) fall=1 td=4040n
.meas tran br0 when v(xdut.gb0)=v(half) rise=1 td=4040n
.meas tran gr1 when v(xdut.g1)=v(half) rise=1 td=3862n
.meas tran bf1 when v(xdut.gb1)=v(half) fall=1 td=3862n
.meas tran gf1 when v(xdut.g1)=v(half) fall=1 td=4040n
.meas tran br1 when v(xdut.gb1)=v(half) rise=1 td=4040n
.meas tran gr2 when v(xdut.g2)=v(half) rise=1 td=3862n
.meas tran bf2 when v(xdut.gb2)=v(half) fall=1 td=3862n
.meas tran gf2 when v(xdut.g2)=v(half) fall=1 td=4040n
.meas tran br2 when v(xdut.gb2)=v(half) rise=1 td=4040n
.meas tran gr3 when v(xdut.g3)=v(half) rise=1 td=3862n
.meas tran bf3 when v(xdut.gb3)=v(half) fall=1 td=3862n
.meas tran gf3 when v(xdut.g3)=v(half) fall=1 td=4040n
.meas tran br3 when v(xdut.gb3)=v(half) rise=1 td=4040n
.meas tran gr4 when v(xdut.g4)=v(half) rise=1 td=3862n
.meas tran bf4 when v(xdut.gb4)=v(half) fall=1 td=3862n
.meas tran gf4 when v(xdut.g4)=v(half) fall=1 td=4040n
.meas tran br4 when v(xdut.gb4)=v(half) rise=1 td=4040n
.meas tran gr5 when v(xdut.g5)=v(half) rise=1 td=3862n
.meas tran bf5 when v(xdut.gb5)=v(half) fall=1 td=3862n
.meas tran gf5 when v(xdut.g5)=v(half) fall=1 td=4040n
.meas tran br5 when v(xdut.gb5)=v(half) rise=1 td=4040n
.meas tran gr6 when v(xdut.g6)=v(half) rise=1 td=3862n
.meas tran bf6 when v(xdut.gb6)=v(half) fall=1 td=3862n
.meas tran gf6 when v(xdut.g6)=v(half) fall=1 td=4040n
.meas tran br6 when v(xdut.gb6)=v(half) rise=1 td=4040n
.meas tran gr7 when v(xdut.g7)=v(half) rise=1 td=3862n
.meas tran bf7 when v(xdut.gb7)=v(half) fall=1 td=3862n
.meas tran gf7 when v(xdut.g7)=v(half) fall=1 td=4040n
.meas tran br7 when v(xdut.gb7)=v(half) rise=1 td=4040n
.meas tran track_to_reset_ps param='(min(rstr, rstbf) - max(trkf, trkbr)) * 1e12'
.meas tran bit_on param='min(min(gr0,bf0),min(min(gr1,bf1),min(min(gr2,bf2),min(min(gr3,bf3),min(min(gr4,bf4),min(min(gr5,bf5),min(min(gr6,bf6),min(gr7,bf7))))))))'
.meas tran reset_to_bit_ps param='(bit_on - max(rstf, rstbr)) * 1e12'
.meas tran spread_gr param='(max(gr0,max(gr1,max(gr2,max(gr3,max(gr4,max(gr5,max(gr6,gr7))))))) - min(gr0,min(gr1,min(gr2,min(gr3,min(gr4,min(gr5,min(gr6,gr7)))))))) * 1e12'
.meas tran spread_bf param='(max(bf0,max(bf1,max(bf2,max(bf3,max(bf4,max(bf5,max(bf6,bf7))))))) - min(bf0,min(bf1,min(bf2,min(bf3,min(bf4,min(bf5,min(bf6,bf7)))))))) * 1e12'
.meas tran spread_gf param='(max(gf0,max(gf1,max(gf2,max(gf3,max(gf4,max(gf5,max(gf6,gf7))))))) - min(gf0,min(gf1,min(gf2,min(gf3,min(gf4,min(gf5,min(gf6,gf7)))))))) * 1e12'
.meas tran spread_br param='(max(br0,max(br1,max(br2,max(br3,max(br4,max(br5,max(br6,br7))))))) - min(br0,min(br1,min(br2,min(br3,min(br4,min(br5,min(br6,br7)))))))) * 1e12'
.meas tran bit_skew_ps param='max(max(spread_gr, spread_bf), max(spread_gf, spread_br))'

* Code hold at the three code edges of windows 14 and 15, where all eight D
* inputs change, as benches/drivers.sp measures it at windows 1 and 2
.meas tran ck1  when v(clk)=v(half) rise=1 td=3854n
.meas tran ckn1 when v(xdut.xdrv.clkn)=v(half) fall=1 td=3854n
.meas tran dc7_1 when v(xdut.d_c7)=v(half) cross=1 td=3854n
.meas tran dc6_1 when v(xdut.d_c6)=v(half) cross=1 td=3854n
.meas tran dc5_1 when v(xdut.d_c5)=v(half) cross=1 td=3854n
.meas tran dc4_1 when v(xdut.d_c4)=v(half) cross=1 td=3854n
.meas tran dc3_1 when v(xdut.d_c3)=v(half) cross=1 td=3854n
.meas tran dc2_1 when v(xdut.d_c2)=v(half) cross=1 td=3854n
.meas tran dc1_1 when v(xdut.d_c1)=v(half) cross=1 td=3854n
.meas tran dc0_1 when v(xdut.d_c0)=v(half) cross=1 td=3854n
.meas tran hold1 param='(min(dc7_1, min(dc6_1, min(dc5_1, min(dc4_1, min(dc3_1, min(dc2_1, min(dc1_1, dc0_1))))))) - max(ck1, ckn1)) * 1e12'
.meas tran ck2  when v(clk)=v(half) rise=1 td=4029n
.meas tran ckn2 when v(xdut.xdrv.clkn)=v(half) fall=1 td=4029n
.meas tran dc7_2 when v(xdut.d_c7)=v(half) cross=1 td=4029n
.meas tran dc6_2 when v(xdut.d_c6)=v(half) cross=1 td=4029n
.meas tran dc5_2 when v(xdut.d_c5)=v(half) cross=1 td=4029n
.meas tran dc4_2 when v(xdut.d_c4)=v(half) cross=1 td=4029n
.meas tran dc3_2 when v(xdut.d_c3)=v(half) cross=1 td=4029n
.meas tran dc2_2 when v(xdut.d_c2)=v(half) cross=1 td=4029n
.meas tran dc1_2 when v(xdut.d_c1)=v(half) cross=1 td=4029n
.meas tran dc0_2 when v(xdut.d_c0)=v(half) cross=1 td=4029n
.meas tran hold2 param='(min(dc7_2, min(dc6_2, min(dc5_2, min(dc4_2, min(dc3_2, min(dc2_2, min(dc1_2, dc0_2))))))) - max(ck2, ckn2)) * 1e12'
.meas tran ck3  when v(clk)=v(half) rise=1 td=4054n
.meas tran ckn3 when v(xdut.xdrv.clkn)=v(half) fall=1 td=4054n
.meas tran dc7_3 when v(xdut.d_c7)=v(half) cross=1 td=4054n
.meas tran dc6_3 when v(xdut.d_c6)=v(half) cross=1 td=4054n
.meas tran dc5_3 when v(xdut.d_c5)=v(half) cross=1 td=4054n
.meas tran dc4_3 when v(xdut.d_c4)=v(half) cross=1 td=4054n
.meas tran dc3_3 when v(xdut.d_c3)=v(half) cross=1 td=4054n
.meas tran dc2_3 when v(xdut.d_c2)=v(half) cross=1 td=4054n
.meas tran dc1_3 when v(xdut.d_c1)=v(half) cross=1 td=4054n
.meas tran dc0_3 when v(xdut.d_c0)=v(half) cross=1 td=4054n
.meas tran hold3 param='(min(dc7_3, min(dc6_3, min(dc5_3, min(dc4_3, min(dc3_3, min(dc2_3, min(dc1_3, dc0_3))))))) - max(ck3, ckn3)) * 1e12'
.meas tran code_hold_ps param='min(hold1, min(hold2, hold3))'

.end
