* ==============================================================================
* fa_dac.sp   binary conductance DAC, both halves
* ==============================================================================
* Unit R_u = res_high_po_0p35 l=49, near 50 kOhm at tt. The kit's 0p35 device
* is its res_high_po model at w=0.35, and is the name Magic extracts from the
* drawn unit. Each unit is its own instance, so every unit draws its own
* mismatch. Wire loads come from the extracted layout, not from this netlist.
*
* A clear string is steered into vd, which joins the clear strings of both
* halves, in place of floating and charging towards the input. Both halves
* carry the same code, so vd sits at the input common mode. It floats only at
* codes whose four lower bits are all set, and then carries common mode alone.

.subckt fa_dac xp vgp xn vgn g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdda vss
xhalfp xp vgp vd g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdda vss fa_dac_half
xhalfn xn vgn vd g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdda vss fa_dac_half
.ends fa_dac

* ------------------------------------------------------------------------------
* Unit gate
* ------------------------------------------------------------------------------
* Low-Vt pair, because a standard pfet stays off at a 0.7 to 1.0 V virtual
* ground. About 1.0 kOhm at tt and 2.4 kOhm at ss_cold, so 2 to 5 % of a unit.

.subckt fa_dac_unit_gate s vg g gb vdda vss
xn s g  vg vss  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp s gb vg vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fa_dac_unit_gate

* ------------------------------------------------------------------------------
* One half
* ------------------------------------------------------------------------------
* Bits 4 to 7 are 1, 2, 4 and 8 parallel units, each with a unit gate.
* Bits 0 to 3 are strings of 16, 8, 4 and 2 units with one gate each, scaled so
* that every gate stays near the same share of its branch. Gates sit at the
* virtual-ground end, where the voltage is constant.

.subckt fa_dac_half x vg vd g7 g6 g5 g4 g3 g2 g1 g0 gb7 gb6 gb5 gb4 gb3 gb2 gb1 gb0 vdda vss

* string gates
xn3 s3 g3  vg vss  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ half a unit gate
xp3 s3 gb3 vg vdda sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 s2 g2  vg vss  sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ a quarter
xp2 s2 gb2 vg vdda sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn1 s1 g1  vg vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ an eighth, by L at least W
xp1 s1 gb1 vg vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.59 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0 s0 g0  vg vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.34 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ a sixteenth
xp0 s0 gb0 vg vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steer gates
* Each is its string gate's twin in opposite phase, on the same s diffusion,
* whose area the string gate already carries.
xsn3 s3 gb3 vd vss  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0 as=0.44 pd=0 ps=3.58
xsp3 s3 g3  vd vdda sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0 as=0.29 pd=0 ps=2.58
xsn2 s2 gb2 vd vss  sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0 as=0.22 pd=0 ps=2.08
xsp2 s2 g2  vd vdda sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0 as=0.15 pd=0 ps=1.58
xsn1 s1 gb1 vd vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.17 ad=0 as=0.12 pd=0 ps=1.42
xsp1 s1 g1  vd vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.59 ad=0 as=0.12 pd=0 ps=1.42
xsn0 s0 gb0 vd vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.34 ad=0 as=0.12 pd=0 ps=1.42
xsp0 s0 g0  vd vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.18 ad=0 as=0.12 pd=0 ps=1.42

* bit 4, 1 unit
xr1   x        s4_0     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg1   s4_0     vg       g4 gb4 vdda vss  fa_dac_unit_gate

* bit 5, 2 units
xr2   x        s5_0     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg2   s5_0     vg       g5 gb5 vdda vss  fa_dac_unit_gate
xr3   x        s5_1     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg3   s5_1     vg       g5 gb5 vdda vss  fa_dac_unit_gate

* bit 6, 4 units
xr4   x        s6_0     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg4   s6_0     vg       g6 gb6 vdda vss  fa_dac_unit_gate
xr5   x        s6_1     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg5   s6_1     vg       g6 gb6 vdda vss  fa_dac_unit_gate
xr6   x        s6_2     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg6   s6_2     vg       g6 gb6 vdda vss  fa_dac_unit_gate
xr7   x        s6_3     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg7   s6_3     vg       g6 gb6 vdda vss  fa_dac_unit_gate

* bit 7, 8 units
xr8   x        s7_0     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg8   s7_0     vg       g7 gb7 vdda vss  fa_dac_unit_gate
xr9   x        s7_1     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg9   s7_1     vg       g7 gb7 vdda vss  fa_dac_unit_gate
xr10  x        s7_2     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg10  s7_2     vg       g7 gb7 vdda vss  fa_dac_unit_gate
xr11  x        s7_3     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg11  s7_3     vg       g7 gb7 vdda vss  fa_dac_unit_gate
xr12  x        s7_4     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg12  s7_4     vg       g7 gb7 vdda vss  fa_dac_unit_gate
xr13  x        s7_5     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg13  s7_5     vg       g7 gb7 vdda vss  fa_dac_unit_gate
xr14  x        s7_6     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg14  s7_6     vg       g7 gb7 vdda vss  fa_dac_unit_gate
xr15  x        s7_7     vss  sky130_fd_pr__res_high_po_0p35 l=49
xg15  s7_7     vg       g7 gb7 vdda vss  fa_dac_unit_gate

* bit 3, string of 2
xr16  x        t3_1     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr17  t3_1     s3       vss  sky130_fd_pr__res_high_po_0p35 l=49

* bit 2, string of 4
xr18  x        t2_1     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr19  t2_1     t2_2     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr20  t2_2     t2_3     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr21  t2_3     s2       vss  sky130_fd_pr__res_high_po_0p35 l=49

* bit 1, string of 8
xr22  x        t1_1     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr23  t1_1     t1_2     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr24  t1_2     t1_3     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr25  t1_3     t1_4     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr26  t1_4     t1_5     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr27  t1_5     t1_6     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr28  t1_6     t1_7     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr29  t1_7     s1       vss  sky130_fd_pr__res_high_po_0p35 l=49

* bit 0, string of 16
xr30  x        t0_1     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr31  t0_1     t0_2     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr32  t0_2     t0_3     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr33  t0_3     t0_4     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr34  t0_4     t0_5     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr35  t0_5     t0_6     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr36  t0_6     t0_7     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr37  t0_7     t0_8     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr38  t0_8     t0_9     vss  sky130_fd_pr__res_high_po_0p35 l=49
xr39  t0_9     t0_10    vss  sky130_fd_pr__res_high_po_0p35 l=49
xr40  t0_10    t0_11    vss  sky130_fd_pr__res_high_po_0p35 l=49
xr41  t0_11    t0_12    vss  sky130_fd_pr__res_high_po_0p35 l=49
xr42  t0_12    t0_13    vss  sky130_fd_pr__res_high_po_0p35 l=49
xr43  t0_13    t0_14    vss  sky130_fd_pr__res_high_po_0p35 l=49
xr44  t0_14    t0_15    vss  sky130_fd_pr__res_high_po_0p35 l=49
xr45  t0_15    s0       vss  sky130_fd_pr__res_high_po_0p35 l=49
.ends fa_dac_half
