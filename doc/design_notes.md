# Design notes

Each entry is a design failure met while the channel was built, with its cause and its fix. Entries 1 to 10 come from the first-cut channel on the schematic netlists. Later entries name the netlist and the run of each figure.

## 1. Integrator bias against virtual-ground impedance

The low-Vt inverter of fa_integrator had to carry at least five times the peak DAC current at ss_cold (about 42 uA a leg at 0.6 Vpp output, so 210 uA), while Z_vg had to stay at 200 ohm or more at ff_hot. At a fixed size the inverter's current grows about five times from ss_cold to ff_hot and its 1/g_m falls by 1.8 times, so with W L of 29 and 109 um2 it gave 146 uA at ss_cold and 220 ohm at ff_hot, and a size that met the current gave 154 ohm at ff_hot. The fix is a 75 ohm res_generic_po resistor in series with the inverter input, with the inverter at 36/1.2 and 126/1.3 um. The integrator bench gives Z_vg of 250, 350 and 216 ohm and a bias ratio of 14.6, 5.3 and 25.6 at tt, ss_cold and ff_hot.

## 2. Kit flip-flops made the channel too slow to simulate

A first set of drivers with sky130_fd_sc_hd__dfxbp_1 at transistor level (28 devices each) spent three quarters of the device evaluations in the flip-flops, and a 300 ns run of the channel took 66 s. The drivers now use a hand-written flip-flop of ten devices, one per line pair, and the run time fell by more than half.

## 3. Heavy DAC lines switched late

With the same buffer on every bit, bit 7's lines (sixteen unit gates over both halves) switched 35 ps after bit 0's at ss_cold, against the 20 ps rule. Scaling up bit 7's last stage made it slower, because its predriver then carried the larger input. The fix keeps one buffer for every bit and adds MIM trims to the light lines, which brings every bit's edges within 15 ps at every corner (drivers bench).

## 4. Flip-flop output glitched at the clock edge

The first hand-written flip-flop was a nine-device true single-phase circuit. Its output stage conducts for a moment at each rising clock edge while the precharged node discharges, so an output that should stay high dipped at every edge, and frame crossed its threshold once a slot during reset in the start-up bench. The flip-flop is now a master and a slave clocked inverter (ten devices, with the clock and its inverse), whose output changes only after the clock edge.

## 5. Codes led the reset slot

The first retiming took the codes on the falling clock edge and the phases on the rising edge after it. The codes then led the phases by half a slot, so slot 1's code turned on while reset was still on. The phases now take the falling edge and the codes the rising edge after it, so every bit turns on 5.6 ns or more after reset is off, and the codes keep a whole cycle of margin against the sequencer's next change.

## 6. Record C repeated record B

Picked as the worst frequency of each alias bin over the corner spread, the six record C tones came out as 15.625 to 17.1875 MHz, the band-edge tones that record B already holds, because every bin is worst at the band edge. Record C now takes the worst of the rest of the grid (17.8125 to 19.375 MHz), so the tones bench measures 15 different stopband frequencies.

## 7. The co-simulated sequencer runs once per process

Icarus runs once in an ngspice process, so a second analysis after `reset` or `alterparam` silently gets zero sequencer outputs. The linearity bench, which first scaled its tone from a measured gain in a second run, now holds two records at 0.45 and 0.75 Vpp input that bracket 0.6 Vpp at the output at every corner, and reads HD3 at 0.6 Vpp between them.

## 8. Differential measures

ngspice's `.meas ... find v(outp,outn)` found no such vector. Every channel bench now measures a probe node `out`, a behavioural source equal to v(outp) - v(outn) that loads nothing.

## 9. Simulation time of the tones run

With reltol=1e-4 and the default charge tolerance, one tones run (35 windows) took 18 minutes at tt, against a budget of 4 minutes at ss_cold. Most of the time steps sat on the clock edges, where the drivers and the DAC gates switch. The configuration now sets reltol=1e-3 and chgtol=1e-12. At tt the least rejection moved from 56.58 to 56.37 dB and no single tone moved by more than 0.6 dB (`signoff sim signoff/channel.toml tones --corner tt`, schematic, with the drivers of that day). With the final drivers a tones run takes 2 min 48 s at ss_cold on one core. The drivers bench, whose figures are edge times, gives a bit skew of 7.6 to 11.0 ps and a track-to-reset time of 562 ps or more with reltol=1e-4 and the default chgtol, against 7.9 to 14.1 ps and 617 ps with the configured tolerances, so all three driver rows hold under both (`signoff sim` of bench drivers at every corner, schematic).

## 10. A tester that never drove the test pin

In one mismatch sample of the weights bench (tt, sample 3) the DC operating point failed and ngspice fell back to a transient operating point. That fallback consumed the events of the tester's digital source, so test_en never rose, every window ran the table, and every reading was the same. The solver refused the readings, as it should. Every channel bench now starts its transient with uic, which skips the operating point, and the warm-up window covers the power-up. The same sample then reads every test code.

## 11. A bias ratio from a typed current

The integrator bench divided the inverter's bias by a peak DAC current of 42 uA that a hand calculation had given, so the ratio would have gone stale with any change of C_f or of the table. The peak current is now measured in a channel run (bench bias): a DC input of 0.3 V differential, the peak of a 0.6 Vpp output at 0 dB, drives the table, the two 0 V sources in the source legs read the leg currents over the two full-scale slots, and the larger is scaled by 0.3 V over the held output, so that the corner's gain does not move it. A lone fa_integrator held in reset in the same deck gives the inverter's bias. The measured peak is 35.4 uA at tt, 41.1 uA at ss_cold and 31.2 uA at ff_hot, and the ratio 17.3, 5.38 and 34.4 (`signoff sim signoff/channel.toml bias --corner tt,ss_cold,ff_hot`, schematic, before the sample-and-hold was changed).

## 12. Trapezoidal ringing after the clock edges

i(vdda) and the outputs ring with a period of two time steps for about 6 ns after every track and reset edge, the mark of trapezoidal integration at reltol=1e-3. One tones run at tt with method=gear added to the configured options gave a least rejection of 55.77 dB against 55.94 dB with the configured options, and a passband gain of 0.662 dB against 0.660 dB. No stopband tone moved by more than 0.92 dB (15.0 MHz, 60.19 against 61.11 dB), and the run took 49 s against 46 s (`signoff sim` of bench tones at tt with each option set, schematic, the first-cut sample-and-hold). Every tone stays within 1 dB, so the trapezoidal method stays in the configuration and the ringing is taken as a numerical artefact that the held samples do not carry.

## 13. Track-gate charge set the passband gain

At track-off the held differential value grew by 6.7 % at tt (3.1 % at ss_cold, 8.1 % at ff_hot) in the sample_hold bench, and by 7.5 % (+0.66 dB) in a tones run. The channel charge of about 20 um2 of gate landed on the 1 pF load, and because the n and p charges add in the signal-dependent part, balancing the two devices could not remove it. The gate is now half the size (970 ohm worst, at 0.9 V and ss_cold, still about twelve time constants in the track slot), with half-size dummies on the output driven by the opposite phases. The turn-off error is 0.04, 0.07 and 0.39 % at tt, ss_cold and ff_hot, with a common-mode step of 0.09, 0.12 and 1.54 mV, and the gain at tt is -0.05 dB (`signoff sim signoff/channel.toml sample_hold tones`, schematic sample-and-hold, extracted fa_dac). The sample_hold bench runs the whole channel on a DC input that changes sign every window. Its first version fed the integrators from bench current sources in place of the DAC, which gave 0.19, 0.06 and 0.39 %, and was replaced so that no ideal source stands in for a block. A quarter-size gate with dummies gave 0.05 % but settled only to 3.4 % within 6 ns at ss_cold, so it was not taken. With both track gates on its line, trkb trails trk by 73 to 107 ps at track-off, and the dummies still cancel at that skew.

## 14. Z_vg below its floor at cold, high supply

Run at the crossings of process, supply, temperature and passives (table at the end), the integrator gave Z_vg of 177 ohm with fast devices at -20 C and 1.98 V, and 193 ohm with fs devices there, against the 200 ohm floor. The self-biased inverter carries 1.08 mA there against 0.22 mA at ss_cold, and the 75 ohm input resistor reads about 21 ohm less at the low-resistance corner. The input resistor is now 125 ohm (res_generic_po, l=2.5), which gives 219 to 423 ohm over every crossing and 300.8 ohm at tt. No DC current flows in it, so the bias ratio is unchanged. The coefficient table was remapped for the new series term of 801 ohm, which gives codes 4, 18, 46, 92, 152, 214 and 255.

A search over every symmetric table within one step of the rounded codes raised the table's own least rejection at 801 ohm from 52.95 to 60.97 dB, but the channel then gave 50.0 dB at tt against 55.3 dB with the rounded codes (tones bench, schematic DAC), because the filter model of the table script has no switched charge. The rounded codes were kept.

## 15. Switched charge of the drawn DAC

With the extracted fa_dac in the channel, the least rejection at tt fell from 55.3 dB (schematic DAC) to 47.2 dB, nearly flat over the stopband, and the recovered bit weights no longer met their own conductances within 0.1 LSB (0.14 to 0.20 LSB, bit 0 reading about 1.17 LSB). While a gate is off, its s node and the inner nodes of a string sit at the input voltage, and at turn-on a share of their charge goes to the virtual ground at that instant, an impulse tap that passes the stopband tones unfiltered. The extraction put 4.4 fF of wiring on each s node against the estimated 1 fF, and 2.4 fF on each string node, 10.9 fF on the bit 0 string's crossing of the array centre. Adding 3.4 fF to every s node of the schematic gave 51.9 dB, and adding 2.4 fF to every string node as well gave 48.3 dB (`signoff sim signoff/channel.toml tones --corner tt --schematic` on copies of the schematic), which confirms the cause.

The floor plan was redrawn to cut the capacitance of the switched nodes, weighted by the share of their charge that reaches the virtual ground, (k/N)^2 for node k of an N-unit string. The unit gates of bits 4 to 7 now stand in a row above the array and the string gates in a row below it, each gate straight over or under its own column, and xp and xn run over the heads on the far side from the gates. The bit 0 string fills the 16 columns on each side of the centre, so every one of its links is a short li joint between neighbouring heads. The weighted charge fell from 102 to 66 fF a half, the mean s node from 4.4 to 2.8 fF and the mean string node from 2.4 to 1.7 fF. The channel then gives 49.4 dB at tt and 47.1 dB at ss_cold, and the weight recovery error at tt is 0.076 to 0.086 LSB over five samples (`signoff sim signoff/channel.toml tones weights`, extracted fa_dac). Two further floor plans with bits 1 and 2 at the centre reached 50.3 dB but recovered the weights only to 0.10 to 0.14 LSB, so they were not taken. The rejection stays 6 to 8 dB below the schematic's, which the model of the switched charge will have to carry.

## 16. Drawing fa_dac

These faults were met while the layout script was written. Each was found by the run named and mended in the script.

| Fault | Found by | Fix |
|---|---|---|
| Contacts of the tap ring within licon spacing of the tap strip that crosses it | KLayout and Magic DRC | The ring leaves out its contacts near the strip |
| Array p+ implant, widened over the dummy strips, 0.275 to 0.355 um from the ring's implant against 0.38 um | Reading the drawn geometry before a run | The array implant joins the ring's implant |
| Contact slot of every top head drawn 0.08 um too high, up to the poly edge | Reading the drawn geometry (Magic redraws resistor-head contacts, so neither DRC deck flags it) | Both heads come from one routine, mirrored |
| Ideal wire-load capacitors in the schematic | LVS refused them | Removed, because the extraction supplies the wiring |
| Schematic units named res_high_po w=0.35 while Magic extracts res_high_po_0p35 | LVS device names | The schematic uses res_high_po_0p35 l=49, which the kit's combined models define as the same model at w=0.35 |
| DC weight bench biased at vdd/2, 80 mV above the trip point, where the small string gates lose drive (bit 1 read 1.81 LSB at ss_cold without mismatch) | Bench dac at ss_cold | The bench biases the ports at the common mode of fa_vcm, the trip point of the integrators |

## 17. Bit skew at hot, low supply

With the extracted DAC, the bit skew reached 21.2 ps with sf devices at 85 C and 1.62 V, and 20.5 ps with ff devices there, against 20 ps, and 19.1 ps after the redrawn floor plan. Bit 7's g line falls late and its gb line rises late, because its sixteen unit gates are inverted when the edge starts, a load that grows at hot, low supply and that the linear MIM trims of the other lines do not follow. A stronger last stage on bit 7 alone made the skew worse (24 to 56 ps), because its larger input slowed the stage before it, as in note 3. The g-line trims of bits 0 to 5 were raised by 30 % in area and that of bit 6 by 15 %, which gives 17.7 ps worst over the three corners and the fourteen crossings (`signoff sim` of bench drivers in signoff/channel.toml and signoff/crossings.toml, extracted fa_dac).

## 18. Crossings of the specified ranges

The locked corners stay tt, ss_cold and ff_hot. Each short block bench was also run at the crossings of the specification's ranges (1.62 to 1.98 V, -20 to 85 C, every process corner and both passive corners), which signoff/crossings.toml holds as its corners and CI runs with the same limits as the channel's rows. The offset there is one run without mismatch, so it shows the systematic offset only. The tones bench runs at the crossings where the bias ratio is least (ss_cold and ss_cold_fast_passives) and where Z_vg is nearest a bound (ff_cold_high_supply). The table below comes from `signoff run signoff/crossings.toml` in the clean-clone CI run of commit 19d7690, with the extracted fa_dac and the other blocks as schematics. The first pass over the same crossings, on the circuits before notes 14 and 17, missed Z_vg at ff_cold_high_supply (177 ohm) and fs_cold_high_supply (193 ohm), and bit skew at sf_hot_low_supply (21.2 ps) and ff_hot_low_supply (20.5 ps). Every row now holds.

| Crossing | Devices, supply, temperature, passives | Z_vg (ohm) | Bias ratio | S/H error (%) | Track to reset (ps) | Reset to bit (ps) | Bit skew (ps) | Offset (mV) | Start-up (ns) | Rejection (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.62 V, -20 C, high | 408 | 5.27 | 0.07 | 1147 | 5815 | 11.1 | -0.064 | 261 | 47.1 |
| ss_hot | ss, 1.62 V, 85 C, high | 423 | 8.29 | 0.10 | 1218 | 5797 | 13.2 | -0.064 | 261 | not run |
| ff_hot_low_supply | ff, 1.62 V, 85 C, low | 324 | 16.55 | 0.27 | 883 | 5832 | 15.1 | -0.070 | 261 | not run |
| ff_cold_high_supply | ff, 1.98 V, -20 C, low | 219 | 32.20 | 0.22 | 530 | 5963 | 5.9 | -0.106 | 261 | 51.3 |
| ss_cold_fast_passives | ss, 1.62 V, -20 C, low | 373 | 6.76 | 0.12 | 1148 | 5809 | 6.4 | -0.076 | 261 | 45.8 |
| ff_hot_slow_passives | ff, 1.98 V, 85 C, high | 299 | 25.11 | 0.44 | 674 | 5908 | 12.3 | -0.081 | 261 | not run |
| sf_cold_low_supply | sf, 1.62 V, -20 C, typical | 379 | 6.00 | 0.00 | 1178 | 5860 | 8.1 | -0.068 | 261 | not run |
| sf_hot_low_supply | sf, 1.62 V, 85 C, typical | 391 | 9.49 | -0.00 | 1183 | 5870 | 9.9 | -0.074 | 261 | not run |
| sf_cold_high_supply | sf, 1.98 V, -20 C, typical | 262 | 19.17 | 0.05 | 723 | 6009 | 5.7 | -0.096 | 261 | not run |
| sf_hot_high_supply | sf, 1.98 V, 85 C, typical | 305 | 21.02 | 0.09 | 755 | 5935 | 7.3 | -0.104 | 261 | not run |
| fs_cold_low_supply | fs, 1.62 V, -20 C, typical | 316 | 11.47 | 0.17 | 989 | 5802 | 10.2 | -0.054 | 261 | not run |
| fs_hot_low_supply | fs, 1.62 V, 85 C, typical | 353 | 14.32 | 0.46 | 1073 | 5702 | 17.7 | -0.048 | 261 | not run |
| fs_cold_high_supply | fs, 1.98 V, -20 C, typical | 242 | 27.46 | 0.48 | 639 | 5922 | 8.6 | -0.073 | 261 | not run |
| fs_hot_high_supply | fs, 1.98 V, 85 C, typical | 287 | 27.33 | 0.60 | 773 | 5834 | 10.0 | -0.061 | 261 | not run |

The crossing of ss devices, 1.62 V, -20 C and high passives equals the channel's ss_cold corner, where signoff/channel.toml runs the same benches with the same limits, so signoff/crossings.toml no longer runs it (note 24). Its row above comes from the run of commit 19d7690. The channel's own figures at ss_cold in the CI run of commit 53a8ad1 equal it, but for the offset, which the channel gives as the 3-sigma spread of 20 samples.

The passband gain moves with the passives, from -1.83 dB at ss_cold to +2.24 dB at ss_cold_fast_passives and +2.26 dB at ff_cold_high_supply (same run). One tones run took 63 s at its slowest crossing, and the whole configuration 2 min on 8 cores.

## 19. Switched charge and feedthrough in the model

The model's agreement with the transistors at 20.625 MHz took four tries, each a `signoff sim signoff/channel.toml model` run with the extracted fa_dac. The transistor record gave 59.0 dB at tt, 59.1 dB at ss_cold and 60.5 dB at ff_hot throughout, and 59.2, 58.6 and 59.4 dB with gear integration.

| Try | Switched charge and feedthrough in the model | Model at 20.625 MHz, tt / ss_cold / ff_hot | Error |
|---|---|---|---|
| 1 | Each bit's charge from one pass with +0.1 V across the DAC | 46.6 dB at tt | 12.5 dB at tt |
| 2 | Half the difference of two passes with opposite signs | 62.7 dB at tt | 3.7 dB at tt |
| 3 | As 2, with the DAC's input-to-virtual-ground feedthrough of 4.6 fF | 58.7 / 51.4 / 70.2 dB | 0.35 / 7.7 / 9.7 dB |
| 4 | As 3, with gear integration in the block decks (note 20) | 61.5 / 62.1 / 61.5 dB | 2.48 / 2.98 / 1.01 dB |

The one-pass charge of try 1 held the drawn DAC's unequal coupling of the gate and clock lines into the two virtual grounds (4.2 fF from g0 and 4.3 fF from g4 to vgp, 4.1 fF from gb3 to vgn in the extracted netlist), a kick that does not follow the signal. Try 2 keeps only the part that changes sign with the input. The feedthrough of try 3 is the charge that the flip of the input moves into the virtual grounds with every bit off. A first-order lag of each switch node, with the time constant q_on,b / G_b of its branch, was also tried, and gave errors of 2.8 to 8.6 dB with the parameters of try 3 and 6.0 to 25 dB with those of try 4, so it was dropped. On the schematic DAC (`--schematic`, tt) the model of try 2 agreed within 1.27 dB and gave 55.18 dB of least rejection, where the tones bench gives 55.3 dB.

The model of try 4 is the one in model/ and meets model_agreement (3 dB), with 0.02 dB to spare at ss_cold. It stays 1 to 3.5 dB optimistic at every corner. The transistors' residual at 20.625 MHz is about 1.1e-3 of the wanted gain at every corner and with either integration method, and the model misses it by a vector of 2e-4 to 5e-4 at 20 to 60 degrees, whose cause was not found. The model's least rejection over the 81 tones is also 3.3 to 6.5 dB above the tones bench's least figure at the three corners (datasheet, section 4, from `make sweep` on commit cad7497), against the 1 dB that the design review set for the sweep, and stands on the pending list.

## 20. Trapezoidal ringing in the block decks

In the DAC block deck at ss_cold, bit 7's turn-on charge read 3.5 fF with 0.1 V across the DAC and -37 fF with 0.03 V, against 31 to 34 fF at tt, and bit 0's turn-off charge read 26.8 fF at ff_hot. The differential current of the 0 V sources that hold the virtual grounds showed 30 to 55 uA of false current after a gate edge, which stopped at the next clock edge, where ngspice takes a backward-Euler step. This is the ringing of trapezoidal integration on the ideal sources' currents. The block decks of the model bench now run with gear integration, which gives 27.7 fF for bit 7 at ss_cold and turn-off charges within 1.6 fF of zero at every corner. The transistor record of the same bench keeps the configured method, which moved its 20.625 MHz figure by at most 1.1 dB against gear (note 19).

## 21. Record C missed the stopband floor of the drawn DAC

The table script picked record C's six tones from its filter model, which has no switched charge, so they fell at 17.8 to 19.4 MHz, and no tone of the tones bench lay above 19.4 MHz. The transistor sweep of all 81 grid tones (bench sweep, `make sweep`, extracted fa_dac, no mismatch) shows a second floor there. Its least figure in each 5 MHz band is given below, from the sweep run on commit 53a8ad1.

| Band | tt | ss_cold | ff_hot |
|---|---|---|---|
| 15 to 20 MHz | 49.4 dB at 15.625 MHz | 47.1 dB at 15.625 MHz | 50.6 dB at 15.9375 MHz |
| 20 to 25 MHz | 56.9 dB at 24.6875 MHz | 55.0 dB at 24.6875 MHz | 57.7 dB at 20.0 MHz |
| 25 to 30 MHz | 51.8 dB at 28.125 MHz | 50.7 dB at 27.1875 MHz | 53.0 dB at 27.5 MHz |
| 30 to 35 MHz | 53.0 dB at 30.0 MHz | 52.2 dB at 30.0 MHz | 55.0 dB at 30.0 MHz |
| 35 to 40 MHz | 51.8 dB at 38.4375 MHz | 50.3 dB at 38.4375 MHz | 52.9 dB at 38.125 MHz |

The table script now reads the sweep's figures (benches/sweep_transistors.txt, written by tools/fa_sweep.py) and takes, in each of bins 2 to 7, the grid tone off record B with the least rejection over the three corners. The filter model only breaks a tie within 0.05 dB. The picks are 37.8125 to 39.375 MHz, where the floor is lowest at ss_cold. A tones run at each corner with the new picks (`signoff sim signoff/channel.toml tones`, commit 53a8ad1) read them at 51.8 to 52.8 dB at tt, 50.4 to 50.8 dB at ss_cold and 52.9 to 54.1 dB at ff_hot, 2.4 to 3.3 dB above the band edge, which still sets the least figure (49.43, 47.15 and 50.65 dB, unchanged).

A tone that lies in two records of the sweep reads alike in both within 0.72 dB at tt, 1.99 dB at ff_hot and 3.44 dB at ss_cold, the larger spreads on tones near 65 dB where the residual is smallest. The tables keep the worse reading.

## 22. The window function of the drawn DAC against the model

Over the 81 grid tones the model is optimistic by 3.8, 6.4 and 3.3 dB in least rejection at tt, ss_cold and ff_hot, and by up to 8.4 dB in the 25 to 30 MHz band (datasheet, section 4). The following was run to find the cause.

- Complex residual. Each tone's complex gain was read from the sweep's records (its bin, with the known phase of the tone) and set beside the model's (its cosine and sine windows), after a common time shift of 7.3 ns, the code edges' place in the model's window. The difference is 1.2e-3 to 2.4e-3 of the wanted gain over the stopband, with dips near 20 and 34 MHz, and its phase slope puts its centroid at 111 ns, the middle of slots 1 to 14. A fit with one real impulse at each code edge (ridge-regularised, because 81 tones from 15 to 40 MHz cannot resolve 15 edges on their own) leaves 10 % of it, with charge missing at the rising edges of the window and extra charge at the falling edges, a pattern close to a shift of the turn-off edges against the turn-on edges.
- Step response. Bench step (`make step-response`, tt and ss_cold, commit 53a8ad1) steps a DC input at 0.25 to 3 ns on either side of every code edge. Between the edges the slope of the integral gives each slot's conductance within 1 % of the model's, but for slot 1, which reads 30 % high because the strings that turn on at the next edge are still charging. Across an edge the jumps do not follow the model's turn-on charges: a string charges from the input with a time constant of several ns (about 22 ns for bit 0 from the extracted capacitances), so a step 1.5 ns ahead of an edge leaves most of a string's charge out. The run is too short on either side of an edge to give each bit's charge and its time constant on its own.
- The DAC block deck gives each gate's crossing 0.19 ns after the clock edge at turn-on and 0.31 ns at turn-off at tt (0.25 and 0.48 ns at ss_cold), while the model switches the code at the clock edge. Turn-off therefore lags turn-on by 0.12 to 0.24 ns in the transistors, a term the model leaves out.

Three changes to the model were tried, each in a copy of model/fa_channel_model.sv, with the parameters of the model bench at each corner (commit 53a8ad1) and the sweep of the same commit. The error is the model's least rejection less the transistors', overall and in the five bands from 15 to 40 MHz, and the agreement is the locked row at 20.625 MHz.

| Try | Change | Least, tt / ss_cold / ff_hot | Worst band error | Agreement at 20.625 MHz |
|---|---|---|---|---|
| Model as committed | | +3.8 / +6.4 / +3.3 dB | +8.4 dB (25 to 30 MHz, tt) | 2.48 / 2.98 / 1.01 dB |
| 1 | Each bit's charge corrected for its gate crossings, 0.19 ns late at turn-on and 0.31 ns late at turn-off at tt, from the DAC deck's own edge times | +5.1 / +4.3 / +4.4 dB | +5.4 dB (25 to 30 MHz, tt) | 3.75 / 4.69 / 1.30 dB |
| 2 | As 1, with each string's turn-on charge taken from its voltage low-pass filtered while the bit is off, with the string's first time constant from the extracted capacitances (21.8, 4.6, 1.2 and 0.3 ns for bits 0 to 3, 0.18 ns for a unit) | +4.6 / +2.5 / +3.6 dB | +5.2 dB (15 to 20 MHz, tt) | 10.58 / 6.65 / 4.32 dB |
| 3 | As 2, with the turn-on charge delivered over the string's discharge time (3.6, 0.75, 0.19 and 0.05 ns) | +4.6 / +2.5 / +3.6 dB | +5.2 dB (15 to 20 MHz, tt) | 10.58 / 6.65 / 4.32 dB |

Before these tries, a numpy evaluation of the model's equations with the same parameters (not the SV model) moved the common series term from 500 to 1500 ohm and scaled the turn-on charges by 0.5 to 3 with a delay of up to 4 ns. It came no closer than 5.5 dB rms to the transistors over the 81 tones at tt, against 7.7 dB for the same evaluation with the parameters as they are, so none of these was taken into the model. Not run: the turn-on charge with the virtual ground behind 300 ohm in place of the block deck's ideal 0 V, and the coupling of each gate line into the virtual grounds bit by bit.

Tries 1 and 2 close part of the error above 25 MHz and at ss_cold, but both lose the agreement row, which the committed model meets, and none reaches 1 dB in least rejection, 2 dB in every band or 2 dB of agreement. The committed model is unchanged, and the open figures stand on the pending list. What is left is a charge at the code edges that depends on the input over the ns before the edge, which a step run a few ns long cannot separate bit by bit, and a block deck that measures it needs each bit's string charged for a set time before its edge, at several times.

## 23. KLU and the operating point of the DAC deck

With `.option klu` in the configuration, the model bench's DAC block deck, the one deck that starts from a DC operating point with fa_dac and the drivers, failed at tt and ss_cold with gmin and source stepping both failing, while it converged at ff_hot. The model bench now runs that deck with the Sparse solver, set after the corner's header so that it holds, and the noise bench likewise, because KLU has no noise analysis. Every other bench runs its transient with KLU.

## 24. Where a tones run spends its time

One tones run at tt (35 windows, 7.08 us, extracted fa_dac) was profiled with `.option acct` on copies of the deck that `signoff sim` wrote, each with ngspice's sign-off start-up file, seven runs sharing the 8 cores (commit 68574c6). It takes 24,579 time points, 567 of them rejected, and 108,308 Newton iterations, 4.4 a point. With Sparse 1.3 the analysis took 373 s (device load 241 s, factor 81 s, solve 20 s, truncation 12 s). With KLU it took 268 s (load 197 s, factor 32 s, solve 8 s, truncation 10 s, 20 s for events, the co-simulated sequencer and the rest), 10.9 ms a point, and every tone's figure was the same to 0.001 dB. Of the 278 MOSFETs that each iteration evaluates, 184 are in the drivers, 76 in fa_dac and 18 in the integrators, sample-and-holds and reference, so the drivers take about two thirds of the load time. A copy of the deck with only the sequencer and the drivers hung in ngspice and was not repeated, so the sequencer's share is not measured on its own. With the schematic fa_dac the run takes 25,151 points and 110,881 iterations, about as many.

The other choices that leave the circuit alone were run on the same deck with KLU. None was taken, because each either saves little or moves a tone by more than 0.3 dB.

| Choice | Time points | Iterations | Least rejection | Largest move of a tone |
|---|---|---|---|---|
| KLU, configured options | 24,579 | 108,308 | 49.427 dB | |
| Device bypass | 24,560 | 108,333 | 48.285 dB | 3.47 dB (18.4375 MHz) |
| Gear integration | 27,218 | 118,225 | 49.341 dB | 0.31 dB (15.0 MHz) |
| Maximum step 2.5 ns | 22,239 | 101,306 | 49.349 dB | 0.53 dB (19.375 MHz) |
| trtol = 10 | 24,579 | 108,308 | 49.427 dB | none |
| XSPICE trtol 7 (`set xtrtol=7`) | 21,558 | 99,770 | 49.222 dB | 0.83 dB (15.3125 MHz) |
| XSPICE trtol 3 | 22,376 | 101,494 | 49.460 dB | 0.47 dB (15.0 MHz) |
| vntol = 1e-5 | 24,579 | 107,494 | 49.427 dB | none |
| abstol = 1e-10 or 1e-9 | 24,579 | 108,110 to 108,212 | not read | |

A trtol of 10 changed nothing, because ngspice lowers trtol to 1 for the whole circuit when it holds XSPICE devices (here the sequencer's bridges and d_cosim), which `set xtrtol` overrides. The points are set by the breakpoints of the clock and of the sequencer's outputs and by the drivers' edges, about 43 a clock period, not by truncation error. A clock drawn as a smooth behavioural source in place of the pulse halved the points (12,904), but the channel then gave a wanted gain of -42.5 dB, so it did not run as designed with that clock, and the change was dropped.

The clean-clone CI run of commit 53a8ad1, with KLU in the transient benches and without the crossings' copy of the ss_cold corner (note 18), took 36 min 21 s and held 13,986 s of simulation, against 57 min 37 s and 22,803 s for commit 68574c6, with every figure of the three configurations unchanged. That is still 1,986 s over the 12,000 s that let CI finish on a 2-core machine (README, section 7).

## 25. Floating strings of the drawn DAC

The drawn DAC cost 6 to 8 dB of rejection against its schematic (49.43 dB at tt and 47.15 dB at ss_cold in the tones bench, against 55.3 dB on the schematic DAC), and the model did not follow that loss (note 22). Tones runs at tt on copies of the extracted fa_dac of commit 6e75bb4, each with one class of its capacitance removed, put most of it on the strings' inner nodes: 55.98 dB with every inner-node capacitance removed, 54.34 dB with only the 52 string nodes removed (50.65 dB at ss_cold), 51.22 dB with only the 38 s nodes removed, and no change with the gate lines' coupling into the virtual grounds or the coupling between the two virtual grounds removed. A clear string floats and charges towards the input through its own resistance (a first time constant of about 22 ns for bit 0), and delivers that charge into the virtual ground over several ns when its bit turns on.

Each string now has a steer gate of its string gate's size, which holds its s node on vd while the bit is clear (datasheet, section 2.6). With the steer gates added by hand to a copy of the extracted netlist and the table unchanged, the least rejection was 50.57, 51.48 and 51.01 dB at tt, ss_cold and ff_hot, with the worst tone moved to 17.5 MHz and the gain at tt from -0.052 to -0.114 dB, because the clear strings now load the source by an amount that depends on the code, (15 - n)/16 of a unit for a code whose lower bits read n. The table script maps each code through its own clear load (note 26).

## 26. The remapped table and its search

In the filter model, the clear-string load alone takes the old codes (4, 18, 46, 92, 152, 214, 255) from 52.95 to 49.06 dB and 20.625 MHz from 60.5 to 52.9 dB. Mapped code by code through its own load, the table becomes 4, 18, 46, 92, 153, 215, 255, 54.46 dB in the filter model, and a mapping through a constant divider (the mean load, 7.5 LSB) gives 51.98 dB. A search of two codes either side of the mapped ones gives 4, 17, 44, 90, 152, 215, 255 and 59.20 dB in the filter model. Both were run in the tones bench at every corner on the hand-steered copy of the extracted netlist (`signoff sim` of bench tones, tt, ss_cold and ff_hot, no mismatch).

| Table | Filter model | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Mapped, 4, 18, 46, 92, 153, 215, 255 | 54.46 dB | 55.43 dB | 51.75 dB | 55.70 dB |
| Searched, 4, 17, 44, 90, 152, 215, 255 | 59.20 dB | 50.88 dB | 48.27 dB | 51.02 dB |

The searched table loses 3.5 to 4.7 dB on transistors, worst at 15.6 to 15.9 MHz, as a search within one code did on the schematic DAC (note 14), so the mapped table is taken and the script prints the searched one beside it. On the drawn steered DAC the mapped table gave 55.55, 51.69 and 55.60 dB (commit 4c0d188 with the drivers' earlier trims).

## 27. Bit skew with the steer gates

The steer gates load the lines of bits 0 to 3 with their gates and their wiring, 4.1 to 7.5 fF more wiring a line in the extraction and about 2 to 9 fF of gate. The hand-steered netlist, which had no wiring for them, gave a bit skew of 15.8 ps at ff_hot, but the drawn DAC with the trims unchanged gave 19.3 ps at ss_cold and 22.2 ps at the ss_hot crossing, where bit 3's gb line fell 22 ps after bit 6's. Trims smaller by the whole estimated load (13.8, 9.6, 7.8 and 11.2 fF on g0 to g3, 7.3, 5.8, 6.7 and 12.7 fF on gb0 to gb3) overcorrected: bits 0 to 3 then led bits 4 to 6, and the gb lines' rising edge spread 21.7 ps at fs devices, 85 C and 1.62 V. With 70 % of that reduction the worst was 19.4 ps at the same crossing, and with the gb1 and gb2 trims taken back to 3.45 and 3.40 um it is 14.1 ps over the corners (ff_hot) and 17.5 ps over the crossings (fs devices, 85 C, 1.62 V), `signoff sim` of bench drivers in signoff/channel.toml and signoff/crossings.toml at every corner and crossing, commit 4584474.

## 28. Weight reference and fit of the steered DAC

The weights bench took each bit's reference from the leg current over the DAC's input-to-virtual-ground voltage. With steered strings the leg current also carries the clear strings' current into vd, so bit 7's reference read about 26 LSB off, and the solver with one series term refused the runs (residual 7.4e-4 of full scale at tt on the hand-steered netlist, against its 2e-4). The reference is now the current through each integrator's input resistor, which carries the set bits' current alone, read from the resistor inside the kit's res_generic_po. The fit carries the clear strings' load on the source, y = G_set / ((1 + rho_s G_clear)(1 + zeta G_set) + rho_s G_set) + y0, with G_clear the sum of the clear string bits' gains. The DC bench of fa_dac read its weights from the currents into xp and xn, where a string bit hardly moves the current once its clear string conducts into vd at the virtual grounds' voltage, so it now reads them at vgp and vgn.

The extra term absorbs more of a lone bad reading on two codes. A reading 0.5 LSB off on code 8 or code 128 leaves a residual of 1.5e-4 and 1.98e-4 of full scale, under the limit, and about 0.65 and 0.5 LSB are needed for the solver to refuse it, against 0.25 to 0.5 LSB on the other codes. A 0.5 LSB error on code 8 that passes moves bit 3 by 0.37 LSB, which the weight_recovery row catches and bit_weights does not. The solver's tests keep these two cases as listed misses.

## 29. The model of the steered strings

With the clear-string load taken code by code, both legs solved together with vd at their common mode, and the strings' switched charge dropped (the steered DAC's block deck reads it at 0.4 fF or less at tt and ss_cold and 1.6 fF for bit 0 at ff_hot, against 4 to 16 fF before), the model met its agreement row on the hand-steered netlist with the old table (1.06, 1.07 and 0.70 dB at tt, ss_cold and ff_hot). The model without the clear load missed there by 6.0 to 6.6 dB. With the remapped table, 20.625 MHz lies about 55 dB down, and the same model missed on the drawn steered DAC by 3.65, 4.70 and 2.54 dB (`signoff sim signoff/channel.toml model`, commit 71da960). An AC run of the DAC alone at tt showed why: each string is a distributed RC line, so its current at 20.625 MHz lags its static value (bit 0 by 39.6 degrees at 0.90 of its magnitude, bit 1 by 16.1 and bit 2 by 6.2 degrees, a unit bit by 0.2 degrees), a residual of about -64 to -67 dB of the wanted tone that the model did not hold.

Each string is now an RC ladder in the model, three nodes for bit 0 and one for bits 1 to 3, whose far end sits at the virtual ground while the bit is set and at vd while it is clear. A block deck of the model bench (benches/model/strings.sp) runs the DAC alone in AC at the corner with one string on at a time, and the bench fits each string's capacitance so that its ladder has the measured phase at 20.625 MHz (33.2, 21.9, 16.6 and 10.0 fF at tt). The tries are given below, each with the model bench's parameters at the corner and the transistor record of the same bench (tries 1, 2, 4 and 5 in Icarus alone on the bench's parameters, tries 1 and 2 at tt only).

| Try | Change | Model against transistors at 20.625 MHz, tt / ss_cold / ff_hot |
|---|---|---|
| 0 | Clear load, no string charge | 3.65 / 4.70 / 2.54 dB |
| 1 | Ladders of 3, 3, 3 and 1 nodes | 1.87 dB at tt, Icarus 64 to 69 s a sweep |
| 2 | Ladders of 3, 1, 1 and 1 nodes | 1.89 dB at tt, Icarus 29.5 s |
| 3 | As 2, the step written out without loops (taken) | 1.89 / 1.80 / 1.32 dB, Icarus 13 to 15 s |
| 4 | As 3, the capacitance from a complex least-squares fit in place of the phase | 1.92 / 1.86 / 1.33 dB |
| 5 | As 3, with the strings' small measured switched charge | 1.70 / 1.18 / 1.08 dB |

Try 5 gains 0.2 to 0.6 dB but rests on charges of a few tenths of a fF that change sign over the corners, so it was not taken. A scratch model with 16 nodes a string, its capacitance fitted to the same AC data, gave 1.97, 2.07 and 1.28 dB and took 75 s a sweep.

## 30. The smooth clock and the clock's breakpoints

A tones run at tt with the harness clock drawn as a smooth source, vddd/2 (1 + tanh(44 sin(2 pi (t - 5.05 ns) / 12.5 ns))), in place of the pulse took 12,684 time points and 139 s of analysis against 24,466 points and 222 s for the pulse, run side by side on commit 74446b4 with `.option acct`, but gave a least rejection of 9.8 dB and a passband gain of -16.4 dB. The first 700 ns of the same deck, run with every time point written out, show why. The transient benches run with chgtol = 1e-12, so the truncation error never shortens a step for the few fF of a channel node, and the time points are set by breakpoints, the 1 ns maximum step and Newton convergence. The pulse's breakpoints place a point at both ends of each 100 ps edge and restart the step at a tenth of the one before, and the driver edges that follow are resolved on those short steps. The smooth source sets no breakpoint, so one step of 1 ns carries clk from 0 to 1.8 V (267.15 to 268.15 ns), clkn follows within the same step, and the C2MOS flip-flops of fa_drivers pass data through both latches. frame then toggles at every clock edge (273.3, 279.9, 285.8 ns), rst pulses twice near 62 ns, and trk misses its first window. These are the phases that the earlier debug deck read. The co-simulated sequencer itself counts correctly (its outputs reset, track and frame change at 243.1, 443.6 and 642.9 ns, read from the XSPICE event record), but its input bridge sees each crossing only at the first time point after it, up to 0.8 ns late.

With ngspice's default chgtol of 1e-14 the truncation error does resolve the edges, and the smooth clock then samples correctly (held outputs of -0.009 to -0.010 mV in the first windows, as the pulse gives with the same tolerance), but the 700 ns deck then takes 4,581 time points, against 5,539 for the pulse with that tolerance and 2,364 for the pulse with the benches' own. A single breakpoint ahead of each edge, from an unconnected triangle source, would restart the step at about 0.1 ns, as long as the edge itself, so it would not resolve the drivers either (and ngspice's pulse with zero width and rise plus fall equal to its period set breakpoints in its first period only). Longer ramps on the sequencer's output bridges (0.4 and 1 ns in place of 0.1 ns) moved the 700 ns deck by 1 and 3 points, because the drivers' own edges after each rising clock edge set them: of about 42 points a clock period, 21 fall in the 2.4 ns after the rising edge, 14 after the falling edge and 7 between, at the 1 ns maximum step.

The clock's breakpoints are therefore what resolves the drivers' edges under the benches' tolerances, and no smooth clock or clock receiver, whose output edges would need the same resolution, gives the same figures in fewer points. The pulse clock stays, and no receiver is added.

## 31. Leaner drivers

The drivers hold 184 of the channel's 294 MOSFETs, so two ways of removing devices were simulated on scratch copies of commit 2054f91 (`signoff sim` of bench drivers, tt, ss_cold and ff_hot, and the crossings for the second). Neither holds the bit skew row, and fa_drivers is unchanged.

| Change | MOSFETs removed | Bit skew, tt / ss_cold / ff_hot | Worst edge |
|---|---|---|---|
| Each gb inverter driven from its g line, without the predriver | 18 | 14.9 / 19.6 / 20.4 ps | bit 7's gb line rising 20 ps late at ff_hot |
| The first, with the gb trims of bits 0 to 6 smaller by 30 % in area | 18 | 13.0 / 17.0 / 25.8 ps | bit 7's gb line rising 26 ps late at ff_hot |
| The first, with bit 7's gb inverter 1.5 times wider | 18 | 14.9 / 21.2 / 16.6 ps | gb lines of bits 0 to 3 falling 18 to 21 ps late at ss_cold |
| Flip-flop of two clocked inverters, true output | 26 | 7.8 / 21.5 / 17.3 ps | g lines of bits 0 to 5 rising 12 to 22 ps late at ss_cold |
| The fourth, with the g trims of bits 0 to 5 smaller by 20 % in area | 26 | 7.8 / 11.5 / 17.3 ps | 27.4 ps at fs devices, 85 C and 1.62 V |

Driven from its g line, a gb line takes on that line's edge, which the g trims set for the g edges alone. The two-stage flip-flop drops the inverter between master and slave, so each gb line is one inverter from the flip-flop and each g line two, frame comes straight from its flip-flop, and the NOR of the reset path takes the first and third of three delay inverters. Its bit 7 gb line rises 28 ps after bit 2's at fs devices, 85 C and 1.62 V, while at ss_cold the gb lines of bits 0 to 3 rise 7 to 10 ps after bit 7's. A swing of that size between bit 7's inverted unit gates and the MIM loads cannot be trimmed out (note 17). That design also cut track off to reset on from 542.9 to 277.6 ps at ff devices, -20 C and 1.98 V, and kept the code hold at 174.4 ps or more over the crossings.

The tones bench was not run, because no candidate held every driver row. A retrim of both lines of every bit together, or per-bit sizing of the last stages, was not tried.

## 32. What the window before leaves in a reading

The weights bench held a window of code 0 ahead of every test code, so that no reading carried any of the one before, and half of its run time went to those windows. Two terms pass from one window to the next, and the bench now reads one window a code and fits both.

Reset leaves part of the previous sample on C_f. The zero-code windows after code 255 in the old bench give 525 ppm of the previous sample at ss_cold and less than 0.05 ppm at tt and ff_hot (`signoff sim` of bench weights, no mismatch, commit 74446b4). A short deck of the same channel with the integrator and held outputs probed at each reset and track edge gives the cause. At ss_cold the reset pulse lasts 11.25 ns, and with the reset gate near 70 ohm on C_f the time constant is about 1.5 ns, so 5.3e-4 of the C_f voltage remains when reset is released. The held output at track-off follows the integrator output to within 0.2 ppm of the previous sample, so the track gate settles.

The track gate turns on while the code of slot 14 still conducts, because the codes are retimed half a slot after the phases. The 1 pF load, which still holds the previous sample, pulls the integrator output and the virtual ground with it, and the DAC integrates that error for the rest of the slot. A reading therefore moves by k times the previous sample times its own reading, both in units of full scale. A run with every test code after a window of code 255 (a scratch copy of the weights bench, `signoff sim` at the three corners without mismatch, extracted fa_dac, outside CI, on the circuits of commit 74446b4, which this change leaves as they were) gives the values below, and the model of the two terms fits each code there to within 5, 13 and 7 ppm of full scale at tt, ss_cold and ff_hot.

| Corner | Reset memory m | Kickback k |
|---|---|---|
| tt | 1e-6 | 2.29e-3 |
| ss_cold | 5.32e-4 | 2.72e-3 |
| ff_hot | -7e-6 | 2.39e-3 |

Fitted from a bench that steps from small codes to large ones, the two terms also take up part of the fit's own model error and come out biased (m of -40 to 440 ppm), while the weights move by less than 0.01 LSB. Codes 0 and 255 are read a second time, 0 after 255 and 255 after 0, so that the two terms rest on pairs of readings of one code rather than on the weight model. Without those two windows, the solver on synthetic readings refused a lone error on code 255 only from about 2.5 LSB. A bench that alternated small and large codes determined the terms more strongly, but there they took up the model error too, and its run at the three corners without mismatch moved the recovery error by 0.026 to 0.042 LSB against the old bench.

A copy of the deck run by hand, outside `signoff sim`, lacked the sign-off start-up file's compatibility mode (hsa). It gave a warm-up reading 2.6 % off at ss_cold and no reset memory at all, so every figure here comes from runs of `signoff sim`.

The old and new benches were run with the same 5 mismatch samples at tt, ss_cold and ff_hot (`signoff sim signoff/channel.toml weights --samples 5` on commit 27b3ce4 and on this bench). In the old run the zero-code window after code 255 reads 473 to 559 ppm of the full-scale sample over the five samples at ss_cold, and less than 3 ppm at tt and ff_hot, which is what reset leaves. The new fit gives a memory term of 396 to 471 ppm at ss_cold and -52 to 10 ppm at tt and ff_hot, and a kickback term of 2,350 to 2,920 ppm of the span. Every recovered weight moved by at most 0.022 LSB (bit 7 at ff_hot sample 1 and ss_cold sample 2), and the worst of bit_weights went from 0.315 to 0.320 LSB and of weight_recovery from 0.091 to 0.070 LSB, both at ss_cold. The moves just above the 0.02 LSB noise of a weight come from the two memory terms, which take up part of the fit's own model error. The new run shared the machine with three other simulations, so its 2,500 s against 3,212 s over the 15 runs undercounts the saving; the CI time tables of the README give it.

## 33. One channel run a crossing

signoff/crossings.toml takes its start-up, bias, sample-and-hold, offset and driver figures from one channel run a crossing (bench crossing), which runs the start-up of the startup bench and then the other four stimuli in the windows after it, each measured as in its own bench. The first cut stepped the input to 0.3 V at 2250 ns, in the reset slot of window 6, as the sample-and-hold bench steps its input. That step came before the frame edge at 2261.4 ns that reads the last start-up sample, and it moved that sample's vcm reading by 19 uV at ss_cold_fast_passives and 9 uV at ff_hot_slow_passives, and its output by 2.4 uV. The settle time did not move, but the start-up figure then read the next stimulus. The step now comes at 2265 ns, after that frame edge and before the first code of window 6, and every start-up reading equals that of the startup bench.

A copy of the run with one more window of +0.6 V before the two sample-and-hold windows, so that the first of them starts from the same step as in its own bench, gave a turn-off error of 0.1140 and 0.4419 % at the two crossings, against 0.1148 and 0.4398 % without that window and 0.1159 and 0.4441 % in the sample_hold bench. The extra window did not bring the figure closer, so it was not taken, and the figure's spread of a few thousandths of a point comes from the time points around track-off (`signoff sim signoff/crossings.toml` of benches crossing and sample_hold at both crossings, no mismatch).

`make crossing-check` runs both sides at these two crossings and holds each figure to a bound given in tools/fa_crossing.py. The crossing run also measures the code flip-flops' hold at windows 14 and 15, where the test pin holds code 255 as in the drivers bench, so the crossings' drivers_code_hold row reads it too and the bench keeps the test pin high to the end (4.07 us). On commit 6c5246c, on three of the eight cores of an otherwise idle machine, every figure lay within its bound, the hold figure equal to the drivers bench's (194.40 and 207.59 ps), and the crossing run took 79.4 s and 83.2 s against 94.3 s and 94.7 s for the five benches, so one run saves 12 to 16 % of their time, far less than the 950 s a CI run that the README had estimated. A run's time goes with the time it simulates, not with how many runs there are: the start-up bench alone holds 2.4 us of the 4.68 us that the five benches simulate, and the crossing run still simulates 4.07 us, because the bias window keeps a 0.3 V window before it and the offset windows two zero-input windows.

## 34. What the 8-core sum resolves

The weights bench without clearing windows and the crossing run take 43 % and 13 % from the time that their runs simulate, and in the clean-clone CI runs of commits 27b3ce4 and 38e6594, made one after the other on one machine, their benches fell from 2,249 to 1,617 s and from 1,930 to 1,446 s. The sum of all runs fell only from 11,589 to 11,429 s, because the benches that did not change rose by 956 s: the tones runs from 183 to 226 s each, offset from 17.6 to 24.0 s and passband from 93 to 121 s, while the model bench (198 and 197 s a corner) and the flow (154 s) took the same time and sample_hold fell from 27.8 to 19.7 s. Each run shared the machine with seven others for nearly all its time in both runs, so the count of runs at once does not explain it; which runs overlap which, and the machine's own load, move a run's time by a fifth or more. A later run of the same circuits and benches (commit 5051786) summed to 13,939 s, every bench slower, the model bench 773 s and the flow 175 s. The cause was not pinned down further. A lever is therefore judged from its own bench's runs side by side, as `make crossing-check` does, and the 8-core sum is reported as measured, with both runs, and not scaled.

## 35. Split supplies and slow clock edges

The channel fails with vddd well below vdda and with slow clk edges, the two conditions of use in the datasheet's pin table (section 1). No circuit changed for them.

- Supplies. fa_drivers, on vddd, drives every DAC, reset and track gate, while the signal sits near half of vdda and the pfets' n-wells sit on vdda. With vddd well below vdda the low-Vt nfets see little gate drive and the pfets lose drive to body effect, so the reset gate no longer clears C_f and the switches turn signal dependent. Fix: vddd is the same supply as vdda.
- Clock edges. The flip-flops of fa_drivers are clocked inverters on clk and on clkn, one inverter later. During a slow falling clk edge the master's pfet pair (gates d and ck) and the slave's (gates m and ckb) conduct together, so the next slot's code, at D since just after the rising edge, reaches the gate lines half a slot early. Fix: clk edges of 100 ps.
