* weights: held test codes from a small DC input, for the bit weight solve
* ==============================================================================
* weights.sp   bit weights through the test pin
* ==============================================================================
* Windows 1 to 20 each hold one test code in slots 1 to 14, after the warm-up
* window 0. Codes: 0, each single bit, 255, 0 and 255 again, and 255 minus each
* bit. Each reading carries a little of the one before it, through reset and
* through the ADC load at track-on, and the solver fits both terms from the
* reading before each code, so no clearing window is needed. The second 0 and
* 255, read after other windows than the first, pin those terms apart from the
* weights and the series terms.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 0.09 V differential keeps full scale within 0.1 V of swing on each half
vsig sig 0 0.09

* Test pins from a tester table. The sequencer takes test_en and test_code on
* the edge that starts its window, 12.5 ns ahead of the analog window, so
* each code is set halfway through the analog window before.
atester [ten_d tc7_d tc6_d tc5_d tc4_d tc3_d tc2_d tc1_d tc0_d] tester
.model tester d_source(input_file="$ROOT/benches/weights_codes.txt")
atester_out [ten_d tc7_d tc6_d tc5_d tc4_d tc3_d tc2_d tc1_d tc0_d]
+ [ten_src tc7_src tc6_src tc5_src tc4_src tc3_src tc2_src tc1_src tc0_src] tester_out
.model tester_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=200p t_fall=200p)
rten ten_src ten 1k
rtc7 tc7_src tc7 1k
rtc6 tc6_src tc6 1k
rtc5 tc5_src tc5 1k
rtc4 tc4_src tc4 1k
rtc3 tc3_src tc3 1k
rtc2 tc2_src tc2 1k
rtc1 tc1_src tc1 1k
rtc0 tc0_src tc0 1k

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Only what the measures read, since the resistor currents need a .save
.save v(out) v(frame) v(half) v(inp) v(inn) v(xdut.vgp) v(xdut.vgn)
.save @r.xdut.xintp.xrs.rsky130_fd_pr__res_generic_po[i] @r.xdut.xintn.xrs.rsky130_fd_pr__res_generic_po[i]
.tran 1n 4.280u uic
.meas tran w00 find v(out) when v(frame)=v(half) td=250n fall=1
.meas tran w01 find v(out) when v(frame)=v(half) td=450n fall=1
.meas tran w02 find v(out) when v(frame)=v(half) td=650n fall=1
.meas tran w03 find v(out) when v(frame)=v(half) td=850n fall=1
.meas tran w04 find v(out) when v(frame)=v(half) td=1050n fall=1
.meas tran w05 find v(out) when v(frame)=v(half) td=1250n fall=1
.meas tran w06 find v(out) when v(frame)=v(half) td=1450n fall=1
.meas tran w07 find v(out) when v(frame)=v(half) td=1650n fall=1
.meas tran w08 find v(out) when v(frame)=v(half) td=1850n fall=1
.meas tran w09 find v(out) when v(frame)=v(half) td=2050n fall=1
.meas tran w10 find v(out) when v(frame)=v(half) td=2250n fall=1
.meas tran w11 find v(out) when v(frame)=v(half) td=2450n fall=1
.meas tran w12 find v(out) when v(frame)=v(half) td=2650n fall=1
.meas tran w13 find v(out) when v(frame)=v(half) td=2850n fall=1
.meas tran w14 find v(out) when v(frame)=v(half) td=3050n fall=1
.meas tran w15 find v(out) when v(frame)=v(half) td=3250n fall=1
.meas tran w16 find v(out) when v(frame)=v(half) td=3450n fall=1
.meas tran w17 find v(out) when v(frame)=v(half) td=3650n fall=1
.meas tran w18 find v(out) when v(frame)=v(half) td=3850n fall=1
.meas tran w19 find v(out) when v(frame)=v(half) td=4050n fall=1
.meas tran w20 find v(out) when v(frame)=v(half) td=4250n fall=1
* Averages over slots 2 to 13 of each single-bit window. The bit's current is
* read through the integrator's input resistor (the resistor inside the kit's
* res_generic_po), because the leg current also carries the clear strings'
* current into vd.
.meas tran rp0 avg @r.xdut.xintp.xrs.rsky130_fd_pr__res_generic_po[i] from=480.0n to=630.0n
.meas tran xp0 avg v(inp) from=480.0n to=630.0n
.meas tran gp0 avg v(xdut.vgp) from=480.0n to=630.0n
.meas tran rn0 avg @r.xdut.xintn.xrs.rsky130_fd_pr__res_generic_po[i] from=480.0n to=630.0n
.meas tran xn0 avg v(inn) from=480.0n to=630.0n
.meas tran gn0 avg v(xdut.vgn) from=480.0n to=630.0n
.meas tran rp1 avg @r.xdut.xintp.xrs.rsky130_fd_pr__res_generic_po[i] from=680.0n to=830.0n
.meas tran xp1 avg v(inp) from=680.0n to=830.0n
.meas tran gp1 avg v(xdut.vgp) from=680.0n to=830.0n
.meas tran rn1 avg @r.xdut.xintn.xrs.rsky130_fd_pr__res_generic_po[i] from=680.0n to=830.0n
.meas tran xn1 avg v(inn) from=680.0n to=830.0n
.meas tran gn1 avg v(xdut.vgn) from=680.0n to=830.0n
.meas tran rp2 avg @r.xdut.xintp.xrs.rsky130_fd_pr__res_generic_po[i] from=880.0n to=1030.0n
.meas tran xp2 avg v(inp) from=880.0n to=1030.0n
.meas tran gp2 avg v(xdut.vgp) from=880.0n to=1030.0n
.meas tran rn2 avg @r.xdut.xintn.xrs.rsky130_fd_pr__res_generic_po[i] from=880.0n to=1030.0n
.meas tran xn2 avg v(inn) from=880.0n to=1030.0n
.meas tran gn2 avg v(xdut.vgn) from=880.0n to=1030.0n
.meas tran rp3 avg @r.xdut.xintp.xrs.rsky130_fd_pr__res_generic_po[i] from=1080.0n to=1230.0n
.meas tran xp3 avg v(inp) from=1080.0n to=1230.0n
.meas tran gp3 avg v(xdut.vgp) from=1080.0n to=1230.0n
.meas tran rn3 avg @r.xdut.xintn.xrs.rsky130_fd_pr__res_generic_po[i] from=1080.0n to=1230.0n
.meas tran xn3 avg v(inn) from=1080.0n to=1230.0n
.meas tran gn3 avg v(xdut.vgn) from=1080.0n to=1230.0n
.meas tran rp4 avg @r.xdut.xintp.xrs.rsky130_fd_pr__res_generic_po[i] from=1280.0n to=1430.0n
.meas tran xp4 avg v(inp) from=1280.0n to=1430.0n
.meas tran gp4 avg v(xdut.vgp) from=1280.0n to=1430.0n
.meas tran rn4 avg @r.xdut.xintn.xrs.rsky130_fd_pr__res_generic_po[i] from=1280.0n to=1430.0n
.meas tran xn4 avg v(inn) from=1280.0n to=1430.0n
.meas tran gn4 avg v(xdut.vgn) from=1280.0n to=1430.0n
.meas tran rp5 avg @r.xdut.xintp.xrs.rsky130_fd_pr__res_generic_po[i] from=1480.0n to=1630.0n
.meas tran xp5 avg v(inp) from=1480.0n to=1630.0n
.meas tran gp5 avg v(xdut.vgp) from=1480.0n to=1630.0n
.meas tran rn5 avg @r.xdut.xintn.xrs.rsky130_fd_pr__res_generic_po[i] from=1480.0n to=1630.0n
.meas tran xn5 avg v(inn) from=1480.0n to=1630.0n
.meas tran gn5 avg v(xdut.vgn) from=1480.0n to=1630.0n
.meas tran rp6 avg @r.xdut.xintp.xrs.rsky130_fd_pr__res_generic_po[i] from=1680.0n to=1830.0n
.meas tran xp6 avg v(inp) from=1680.0n to=1830.0n
.meas tran gp6 avg v(xdut.vgp) from=1680.0n to=1830.0n
.meas tran rn6 avg @r.xdut.xintn.xrs.rsky130_fd_pr__res_generic_po[i] from=1680.0n to=1830.0n
.meas tran xn6 avg v(inn) from=1680.0n to=1830.0n
.meas tran gn6 avg v(xdut.vgn) from=1680.0n to=1830.0n
.meas tran rp7 avg @r.xdut.xintp.xrs.rsky130_fd_pr__res_generic_po[i] from=1880.0n to=2030.0n
.meas tran xp7 avg v(inp) from=1880.0n to=2030.0n
.meas tran gp7 avg v(xdut.vgp) from=1880.0n to=2030.0n
.meas tran rn7 avg @r.xdut.xintn.xrs.rsky130_fd_pr__res_generic_po[i] from=1880.0n to=2030.0n
.meas tran xn7 avg v(inn) from=1880.0n to=2030.0n
.meas tran gn7 avg v(xdut.vgn) from=1880.0n to=2030.0n

.end
