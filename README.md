# hackle-sieve

hackle-sieve is a filtering-by-aliasing (FA) baseband channel for a software-defined radio receiver in SKY130. One pseudo-differential channel samples at 5 MHz. Each output sample is an analog FIR filter over one 200 ns window, formed by a periodically time-varying resistor (an 8-bit conductance DAC of res_high_po units, drawn as a common-centroid array) feeding a self-biased inverter integrator. Blockers from 15 to 40 MHz are rejected ahead of the ADC, so none aliases onto the wanted signal.

The strings of the DAC's four lower bits are steered while clear: a steer gate holds each clear string on a node vd that joins both halves, in place of leaving it to float and charge towards the input. This takes back most of the rejection that the drawn DAC lost to its floating strings. It is a departure in detail from the DAC that the specification describes, because a clear string now conducts into vd and the source sees a load that depends on the code. The table, the model and the weight fit carry that load, and every binding row is met on the steered DAC (datasheet, section 2.6).

An 80 MHz clock divides each window into sixteen 12.5 ns slots. Slot 0 resets the integrators, slots 1 to 14 apply the coefficient codes, and slot 15 tracks the integrator outputs onto the 1 pF ADC loads. A SystemVerilog sequencer steps the coefficient table, and transistor-level drivers retime every code, phase and frame edge. A real-number SystemVerilog model of the channel takes its parameters from block simulations at each corner and sweeps 0.1 to 40 MHz.

The datasheet, doc/datasheet.md, gives the pins, the operation, the electrical characteristics at each corner, the model's sweep and every row that is still unmet.

## 1. Block diagram

```
            500R                                                             1 pF
 inp  o---/\/\/---+-- inp --[ fa_dac p ]-- vgp --+--[>o]--+-- intp --[ S/H ]-- outn --||-- vss
                  |                              |        |
 vcm  o--[ fa_vcm ]  (source common mode)        +--||----+   C_f, reset gate across it
                  |
 inn  o---/\/\/---+-- inn --[ fa_dac n ]-- vgn -- ... mirror half ........... outp --||-- vss

 clk  o--+--> fa_sequencer (SystemVerilog, d_cosim) --> code[7:0], reset, track, frame
         +--> fa_drivers (retiming flip-flops, gate buffers, non-overlap) --> DAC gates, reset, track, frame
```

The half fed by inn drives outp, so the channel is non-inverting.

## 2. Results

The table below gives the worst value of each row over the corners (tt, ss_cold and ff_hot) and, where the row asks for them, over the fixed-seed mismatch samples. Every figure comes from `signoff run signoff/channel.toml` in the clean-clone CI run of commit 38e6594 (section 7), which ended in SIGNOFF PASS; every figure but the two weight rows equals that of the CI run of commit 6ed3c25, and the weight rows moved by at most 0.021 LSB when the weights bench lost its clearing windows (Design notes, section 32). fa_dac is simulated as its extracted layout (capacitance only) with its steer gates in every bench that contains it. The integrator, sample-and-hold, reference and drivers are not drawn yet and are simulated as schematics with junction areas and estimated wire loads. The datasheet gives each row at each corner, and the last column gives the worst figure of the CI run of commit 53a8ad1, before the strings were steered.

| Row | Limit | Worst | Where | From | Before steering |
|---|---|---|---|---|---|
| Rejection of 15 to 40 MHz against 312.5 kHz, typical | at least 40 dB | 52.6 dB | tt | transistors | 49.4 dB |
| Rejection, every corner | at least 40 dB | 51.1 dB | ss_cold | transistors | 47.1 dB |
| Rejection with mismatch (5 samples a corner) | at least 40 dB | 50.2 dB | ss_cold, sample 3 | transistors | 46.3 dB |
| Droop at 937.5 kHz | at most 1 dB | 0.13 dB | ss_cold | transistors | 0.13 dB |
| Output offset, 3 sigma of 20 samples | at most 12 mV | 4.0 mV | tt (3.9 mV at ss_cold) | transistors | 4.8 mV |
| Bit weights against binary (5 samples a corner) | at most 0.75 LSB | 0.32 LSB | ss_cold, sample 3 | transistors | 0.25 LSB |
| HD3 at 0.6 Vpp output | at most -45 dBc | -69.8 dBc | ff_hot | transistors | -69.6 dBc |
| Analog supply power | at most 3.6 mW | 2.47 mW | tt | transistors | 2.47 mW |
| Model rejection at 20.625 MHz against the transistors | within 3 dB | 1.89 dB | tt | model and transistors | 2.98 dB |
| Phase margin, least of three loops | at least 60 deg | 79.2 deg | tt | transistors | 79.2 deg |
| Start-up, ramp end to settled samples | at most 1000 ns | 261 ns | tt | transistors | 261 ns |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | RTL | 0 |
| Failed checks of the sequencer's testbench around the model | 0 | 0 | Icarus | RTL and model | 0 |
| Setup slack, slow and fast corners, 5 % derate | at least 0 ns | 7.66 ns | slow | routed sequencer | 7.67 ns |
| Hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.09 ns | fast | routed sequencer | 0.12 ns |
| Detailed-route and antenna violations | 0 | 0 | | routed sequencer | 0 |
| Model rejection of 15 to 40 MHz (stretch) | at least 46 dB | 52.5 dB | ss_cold | model | 53.2 dB |
| Input noise 0.1 to 2.5 MHz, estimate (stretch) | at most 150 uV | 105 uV | ss_cold | transistors, .noise | 105 uV |

The project's own rows are listed below from the same run. They hold the integrator, the sample-and-hold, the drivers and the passband gain to the figures that the design relies on.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Z_vg, virtual-ground impedance | 200 to 600 ohm | 262 ohm (408 ohm at ss_cold) | ff_hot |
| Inverter bias over peak DAC current at 0.6 Vpp | at least 5 | 5.24 | ss_cold |
| Track-gate turn-off error | within 1 % | 0.41 % (0.44 % with mismatch) | ff_hot |
| Common-mode step at track-off | within 3 mV | 1.58 mV | ff_hot |
| Passband gain at 312.5 kHz, tt | within 0.2 dB of 0 dB | -0.09 dB | tt |
| Model passband gain at 312.5 kHz, tt | within 0.2 dB of 0 dB | -0.11 dB | tt |
| Track off to reset on | at least 200 ps | 673 ps | ff_hot |
| Reset off to first bit on | at least 100 ps | 5815 ps | ss_cold |
| Spread of the bit edges | at most 20 ps | 14.1 ps | ff_hot |
| Each recovered weight against the DAC's conductances | at most 0.1 LSB | 0.070 LSB | ss_cold, sample 2 |
| Code flip-flops' hold, masters closed to the next change of D | at least 100 ps | 194.4 ps | ss_cold |

The passband gain at 312.5 kHz follows the product of the poly resistance and the MIM capacitance. The same run gives the following gain at each corner, on transistors and in the model. The clear strings' divider takes 0.04 dB from the gain at tt.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Passband gain, transistors | -0.09 dB | -1.88 dB | +1.69 dB |
| Passband gain, model | -0.11 dB | -1.88 dB | +1.60 dB |

signoff/fa_dac.toml signs off the drawn DAC alone. It gives zero DRC errors in KLayout and Magic, an LVS match of 182 devices and 22 ports (166 before the steer gates), and a worst DC bit weight of 0.28 LSB against binary over ten mismatch samples a corner (ss_cold, sample 2), against a limit of 0.75 LSB, in the CI run of commit 6ed3c25. Its planted fault of the steer gates (bit 3's steer nfet driven by g3 in place of gb3, in schematic and layout alike) moves bit 3 by 3.5 to 4.2 LSB and fails that row. The block measures 84.76 um by 83.02 um (7037 um2). The short block figures also run at thirteen crossings of supply, temperature, process and passives in signoff/crossings.toml, one channel run a crossing, where every row holds; the fourteenth crossing is the channel's own ss_cold corner (Design notes, sections 18 and 33).

The model meets its 3 dB agreement with at least 1.1 dB to spare. A transistor sweep of all 81 grid tones on the steered DAC (`make sweep`, its transistor sweep on commit 4584474 and its model bench on commit 5bebb2d, whole channel with the extracted fa_dac, outside CI) puts the least rejection at 52.5 dB at tt and 51.1 dB at ss_cold, both at 26.6 MHz, and 53.0 dB at ff_hot near 19 MHz. Record C of the tones bench takes its six tones where that sweep is worst over the corners (25.6 to 27.2 MHz), so CI watches the lowest part of the stopband. In the same runs the model's least rejection is 1.0, 1.4 and 0.2 dB above the sweep's at tt, ss_cold and ff_hot, and within 3.1 dB of it in every 5 MHz band, against the 1 and 2 dB that the design review set, and these two figures stand on the pending list (Design notes, sections 26 and 29).

## 3. Rejection and bit weights over 30 samples

`make mismatch` runs the tones and weights benches at ss_cold with 30 fixed-seed mismatch samples on the extracted fa_dac, outside CI. On the steered DAC (commit 64bfbfa, whose circuits and benches are those of 6ed3c25) it gave the figures below, failures included, beside the run of commit 3c78910 before the strings were steered. Its weights runs used the weights bench as it was before commit 2d89bf6, with a clearing window of code 0 ahead of each test code.

| Row at ss_cold, 30 samples | Limit | Worst | Mean | Sigma | Samples outside | Worst before steering |
|---|---|---|---|---|---|---|
| Rejection of 15 to 40 MHz | at least 40 dB | 50.03 dB | 50.93 dB | 0.37 dB | 0 | 46.28 dB |
| Bit weights against binary | at most 0.75 LSB | 0.378 LSB | 0.197 LSB | 0.070 LSB | 0 | 0.242 LSB |
| Recovered weights against the DAC's conductances | at most 0.1 LSB | 0.091 LSB | 0.068 LSB | 0.009 LSB | 0 | 0.092 LSB |

The run took 31 min 14 s on 8 cores. `signoff sim` judges every row of a bench at the corner that it is given, so it also reports the passband_gain row, which holds at tt alone, as missed at ss_cold (-1.88 dB), and make marks that exit status as ignored.

## 4. fa_dac layout

Both halves are one row of 94 res_high_po units (90 live, a ring of dummies around them), mirrored about the centre, with the unit gates of bits 4 to 7 in a row above and the string gates with their steer gates in a row below. Each steer gate shares its string gate's s diffusion, so a string's s node grows from 2.51 to 2.65 fF on average, and the block keeps its size. doc/fa_dac_layout.md gives the floor plan, which unit of which bit sits where, and the wiring. The picture below is drawn from the GDS by `make plots`.

![fa_dac layout](doc/fa_dac_layout.png)

## 5. Model

model/fa_channel_model.sv is a real-number SystemVerilog model of the whole channel. It solves both legs together, each divided by the source and its clear strings, which load it to vd. Each half integrates its set unit bits' current, (v_x - v_vg) / (Z_vg + 1/G_set(code)), and the current of each set string, an RC ladder whose far end sits at vd while the bit is clear, onto C_f, with the virtual ground following the output by the inverter's gain. It adds the unit bits' switched charge at their edges, the DAC's input-to-virtual-ground feedthrough, each half's trip point and the track gate's turn-off step. The model bench (tools/fa_model.py, the decks in benches/model/) simulates the DAC (at DC, in transient and, for the strings, in AC), integrator and track-gate blocks at the corner being judged, with the extracted fa_dac, writes the model's parameters from them, sweeps 0.1 to 40 MHz in Icarus and runs one transistor record with a 312.5 kHz and a 20.625 MHz tone for the agreement row. It took 3 min 59 s to 4 min 4 s a corner in the CI run of commit 6ed3c25, 80 to 84 s of it in the block decks and 13.4 to 13.6 s in Icarus, the rest in the transistor record. The picture below comes from `make sweep` (its transistor sweep on commit 4584474 and its model bench on commit 5bebb2d) and sets the model beside the transistor sweep of the 81 grid tones at each corner.

![Model response with the transistor sweep](doc/model_response.png)

## 6. Use

Two commands cover a fresh machine of this project's kind (sky130A under `PDK_ROOT`, ngspice, Icarus, Magic, Netgen, KLayout with its Python module in `PYTHON_EXE`, and the sign-off tool installed). Both make `.venv` with the pinned packages of requirements.txt when it is missing.

| Command | What it does |
|---|---|
| `make` | Checks that the committed table package is the table script's output, builds the sequencer for d_cosim and the fa_dac layout, runs every bench of the channel at the typical corner (the model bench with it) and prints its figures, runs the sequencer's reset test and self-checking testbench, and prints the pending list. It exits 0 when everything that is built works |
| `make test` | Runs what CI runs: the build from source, the project's own tests, `signoff run` on each configuration in signoff/, and then the pending list, and ends by printing its wall time and each bench's simulation time |
| `make mismatch` | Rejection and bit weights at ss_cold over 30 samples (section 3), outside CI |
| `make sweep` | The model bench and the transistor sweep of all 81 grid tones (bench sweep, ten runs a corner) at tt, ss_cold and ff_hot, the tables of both in the datasheet with doc/model_response.png, misses too, and the transistor figures from which the table script picks record C's tones, outside CI. Run `python3 tools/fa_table.py` after it to renew the tones |
| `make step-response` | The step response of the window at every code edge (bench step) at tt and ss_cold, outside CI |
| `make flow` | The sequencer through the stock OpenROAD flow, with its slack and violation figures (also run by `make test`) |
| `make crossing-check` | The crossing bench and the five short benches that it stands in for, at ss_cold_fast_passives and ff_hot_slow_passives, with each figure held to a bound and both run times (Design notes, section 33), outside CI |
| `make common-mode` | Tones at tt with the source common mode 50 mV above and below vcm, outside CI |
| `make plot-runs` | The weights run (tt, ss_cold and ff_hot, 5 samples) and the offset run (tt and ss_cold, 20 samples) that the plots read, outside CI |
| `make plots` | Redraws doc/fa_dac_layout.png from the GDS, and doc/fa_weights.png and doc/fa_offset.png from the run folders of `make plot-runs` |

`.ci/run` installs the Debian package of any command that the build calls and that the machine lacks, checks for the tools that no package gives, and calls `make test`.

## 7. Sign-off and run time

The project needs `signoff`, the sign-off tool installed on this machine. It runs the benches at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch samples where the specification asks for them, and holds every figure to the locked limits in signoff/channel.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints at the end of every run.

`make test` ends by printing its own wall time and the simulation of each bench, which `tools/fa_times.py` reads from the run folders as the wall time of each run, summed over the runs of a bench. On 8 cores signoff runs eight at once, so the sum is up to eight times the wall time of the stages that simulate.

The whole CI run, `.ci/run` on a fresh clone of commit 38e6594 with `shared/` beside it, an empty HOME and 8 cores, took 29 min 6 s and ended in SIGNOFF PASS on all three configurations: the channel (28 of 28 rows, 5 of 5 planted faults), signoff/crossings.toml (10 of 10 rows) and signoff/fa_dac.toml (2 of 2 planted faults), with 255 of the project's tests passed and the five listed misses. Its runs sum to 11,429 s. The same run of commit 27b3ce4, the last before the weights bench lost its clearing windows and the crossings their five short benches, made on the same machine just after it, took 30 min 21 s and summed to 11,589 s. A second run after the change, of commit 5051786 (the circuits, benches and configurations of 38e6594, with this section's documents), made on the same machine later the same day, took 36 min 7 s and summed to 13,939 s, with SIGNOFF PASS on all three configurations and every figure of values.csv equal to that of 38e6594. The tables below split the three runs by stage, as each stage reported its own time, and bench by bench. A third clean-clone run on 8 cores, of commit 2973c7d (the same circuits, benches and configurations, with the weights solver's listed misses held in one test), took 33 min 44 s (`make test` printed 33 min 43 s) and summed to 13,021 s, with SIGNOFF PASS on all three configurations, 255 tests passed with the five listed misses, and every figure equal to that of 38e6594. The highest of the runs after the change, 13,939 s, is the one that the budget judges.

The latest clean-clone run, `.ci/run` on a fresh clone of commit d0481c3 (the circuits, benches and configurations of 38e6594, with the datasheet's pin conditions) with an empty HOME and 8 cores, took 19 min 26 s and summed to 7,099 s: channel rows 712 s, its five planted faults 159 s, crossings 224 s and fa_dac 39 s. It ended in SIGNOFF PASS on all three configurations, with 255 tests passed and the five listed misses, and the channel's characteristics table written again from its values.csv by tools/fa_characteristics.py equals the datasheet's figure for figure. It is the least sum of any run of these circuits, about half of the 13,939 s that the budget judges, so the machine's speed moves the sum by a factor of two.

| Stage | Commit 27b3ce4 | Commit 38e6594 | Commit 5051786 |
|---|---|---|---|
| Python environment, table check, sequencer and fa_dac builds, unit tests, pending list and times | about 41 s | about 49 s | about 60 s |
| Channel rows, signoff/channel.toml, with the model bench and the flow | 1098 s | 1147 s | 1373 s |
| Five planted faults of the channel | 211 s | 173 s | 246 s |
| Crossings, signoff/crossings.toml | 430 s | 334 s | 440 s |
| fa_dac: DRC, LVS, extraction, DC weights and its planted faults | 42 s | 43 s | 49 s |
| Whole run | 30 min 21 s | 29 min 6 s | 36 min 7 s |

| Bench | Runs | Total, 27b3ce4 | Total, 38e6594 | Total, 5051786 | Mean a run, 27b3ce4 | Mean a run, 38e6594 |
|---|---|---|---|---|---|---|
| channel tones | 18 | 3293 s | 4064 s | 4459 s | 183 s | 226 s |
| channel weights | 15 | 2249 s | 1617 s | 2064 s | 150 s | 108 s |
| channel offset | 40 | 705 s | 958 s | 1179 s | 17.6 s | 24.0 s |
| channel linearity | 3 | 581 s | 649 s | 836 s | 194 s | 216 s |
| channel model | 3 | 594 s | 591 s | 773 s | 198 s | 197 s |
| channel passband | 3 | 279 s | 364 s | 478 s | 93 s | 121 s |
| channel sample_hold | 18 | 500 s | 354 s | 488 s | 27.8 s | 19.7 s |
| channel startup | 3 | 170 s | 207 s | 254 s | 57 s | 69 s |
| flow (ORFS on two cores, and the figures) | 1 | 154 s | 154 s | 175 s | 154 s | 154 s |
| channel bias, drivers, power, noise, stability, integrator and sequencer | 17 | 133 s | 129 s | 172 s | | |
| crossings startup, bias, sample_hold, offset and drivers, one run each a crossing | 65 | 1930 s | | | 148.5 s a crossing | |
| crossings crossing, the five in one run | 13 | | 1446 s | 1880 s | | 111 s a crossing |
| crossings tones | 2 | 378 s | 374 s | 512 s | 189 s | 187 s |
| crossings integrator | 13 | 6 s | 5 s | 5 s | | |
| faults of the channel | 7 | 491 s | 373 s | 516 s | | |
| fa_dac DC weights and its steer-gate fault | 60 | 126 s | 143 s | 146 s | | |
| All | | 11,589 s | 11,429 s | 13,939 s | | |

The totals differ by less than the machine moves: the same circuits and benches summed to 11,429 s in one run and 13,939 s in the next, where every bench took longer, the model bench and the flow too. The tones bench is the same in all three commits and gave the same figures, and each of its runs shared the machine with seven others, yet it took 183 s a run in the run of commit 27b3ce4, 226 s in that of 38e6594 and 248 s in that of 5051786; offset, passband and linearity moved the same way. The two levers show in their own benches all the same. A weights run simulates 4.28 us in place of 7.48 us and took 108 s in place of 150 s, and the crossing run simulates 4.07 us in place of the 4.68 us of the five benches and took 111 s a crossing in place of 148.5 s, both in the run of commit 38e6594, the slower of those two. Side by side on an idle machine (`make crossing-check`, three at once, Design notes, section 33) the crossing run took 79.4 and 83.2 s against 94.3 and 94.7 s for the five benches. Between the runs of commits 27b3ce4 and 38e6594 the levers' own benches fell by 632 s and 484 s, and the rest of the run, whose benches did not change, rose by 956 s, so a single pair of runs does not resolve a saving of this size in the total; the model bench and the flow, which took the same time in both, show that the machine itself was not uniformly slower, and which runs overlap which moves each run's time.

Earlier clean-clone runs on 8 cores were slower: commit 6ed3c25, with the steered strings, took 41 min 25 s and summed to 16,197 s, and commit e6efe49, the same circuits and benches, 40 min 0 s and 15,400 s; commits 53a8ad1 and 70bdf67, before the steer gates, 13,986 s and 13,274 s. The tones runs of commit 6ed3c25 took 275 s each. The run of commit 6e75bb4 limited to two cores (`taskset -c 0,1`, which signoff takes as its core count) took 87 min 25 s and summed to 10,198 s, because a run alone on its core takes about half as long as one of eight sharing the machine, so a 2-core run takes about 0.39 s for each second that an 8-core run sums. The same run of commit cf65ace, whose circuits, benches and configurations are those of 38e6594, limited to two cores took 82 min 24 s and summed to 9,566 s, with SIGNOFF PASS on all three configurations: channel rows 3656 s, its faults 249 s, crossings 875 s, fa_dac 113 s and the rest about 51 s. That is 5 minutes less than the 2-core run of commit 6e75bb4, which had no steer gates. On this machine a run on two cores took less time than one of eight at once but not half as long (a tones run 171 s against 183 and 226 s), and the 2-core run took about 0.43 s for each second that the 8-core run of commit 38e6594 summed, and 0.35 s for each second of the run of commit 5051786.

The run-time budget of the design plan (FA Baseband Channel Architecture, Section 6) holds the 8-core sum to 9,500 s after the steered strings and this step (about 62 minutes on two cores), 11,000 s with the drawn integrators, sample-and-holds and reference, and never more than 15,000 s. At 11,429 and 13,939 s the two runs after the change are within the ceiling and over 9,500 s, and the item stays on the pending list with what stands in the way:

- The benches of the channel's locked rows hold about 8,000 to 8,700 s of either run on their own, most of it in 18 tones runs, 15 weights runs, 40 offset runs, three linearity runs and three model runs, whose records, samples and corners stay.
- A run's time points come from the clock's breakpoints, the 1 ns maximum step and the drivers' edges, about 42 a clock period (Design notes, section 30). A smooth clock without breakpoints halves the time points but lets the drivers' C2MOS flip-flops race, so the pulse clock stays, and no clock receiver was added.
- The drivers hold 184 of the 294 MOSFETs and most of the device load, and two leaner drivers, 18 and 26 MOSFETs fewer, missed the bit-skew row at a crossing (Design notes, section 31).

One tones run at tt of commit 68574c6, before the steer gates, was profiled with `.option acct`, seven runs sharing the 8 cores (Design notes, section 24). It takes 24,579 time points, 567 of them rejected, and 108,308 Newton iterations. With Sparse 1.3 it took 373 s, of which 241 s device load and 81 s factorisation. With KLU it takes 268 s, 10.9 ms a point, of which 197 s device load, 32 s factorisation, 8 s solve, 10 s truncation and 20 s for events, the co-simulated sequencer and the rest. The drivers hold 184 of the 278 MOSFETs that each iteration evaluated, fa_dac 76 and the integrators, sample-and-holds and reference 18, and the steer gates have since added 16 to fa_dac. Device bypass, a longer maximum step, gear integration and a looser XSPICE trtol each moved a tone by 0.31 to 3.47 dB and were not taken, and trtol, vntol and abstol changed nothing. The steer gates cost more than the 4 % that their 16 MOSFETs suggested: one tones run at tt of commits 6e75bb4 and 6ed3c25, side by side on an otherwise idle machine, took 206 s and 236 s with the same iterations and time points.

## 8. Repository

| Folder | Contents |
|---|---|
| cir/ | One hand-written SPICE subcircuit a block, and the top level fa_channel |
| layout/ | The klayout.db script that draws fa_dac, and the script that draws its picture |
| benches/ | ngspice benches, one a row or block, and the block decks of the model bench in benches/model/ |
| rtl/ | The sequencer and its generated table package |
| model/ | The real-number SystemVerilog model of the channel |
| tb/ | The sequencer's reset test, its self-checking testbench around the model, and the model's sweep testbench |
| flow/ | The OpenROAD flow settings and constraints of the sequencer |
| tools/ | Table design, tones analysis, weight solver, model bench, flow script, sweep and datasheet tables, step-response analysis, plots, sample spread and run times |
| tests/ | Tests of the tools and the model, test inputs in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | The channel, fa_dac and crossings configurations, the cells and benches that the channel and crossings share (signoff/common/), the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, fa_dac layout, and the plots of the documents |
