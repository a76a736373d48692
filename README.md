# hackle-sieve

hackle-sieve is a filtering-by-aliasing (FA) baseband channel for a software-defined radio receiver in SKY130. One pseudo-differential channel samples at 5 MHz. Each output sample is an analog FIR filter over one 200 ns window, formed by a periodically time-varying resistor (an 8-bit conductance DAC of res_high_po units, drawn as a common-centroid array) feeding a self-biased inverter integrator. Blockers from 15 to 40 MHz are rejected ahead of the ADC, so none aliases onto the wanted signal.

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

The table below gives the worst value of each row over the corners (tt, ss_cold and ff_hot) and, where the row asks for them, over the fixed-seed mismatch samples. Every figure comes from `signoff run signoff/channel.toml` in the clean-clone CI run of commit 53a8ad1 (section 7), which ended in SIGNOFF PASS. fa_dac is simulated as its extracted layout (capacitance only) in every bench that contains it. The integrator, sample-and-hold, reference and drivers are not drawn yet and are simulated as schematics with junction areas and estimated wire loads. The datasheet gives each row at each corner.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| Rejection of 15 to 40 MHz against 312.5 kHz, typical | at least 40 dB | 49.4 dB | tt | transistors |
| Rejection, every corner | at least 40 dB | 47.1 dB | ss_cold | transistors |
| Rejection with mismatch (5 samples a corner) | at least 40 dB | 46.3 dB | ss_cold, sample 2 | transistors |
| Droop at 937.5 kHz | at most 1 dB | 0.13 dB | ss_cold | transistors |
| Output offset, 3 sigma of 20 samples | at most 12 mV | 4.8 mV | tt (4.3 mV at ss_cold) | transistors |
| Bit weights against binary (5 samples a corner) | at most 0.75 LSB | 0.25 LSB | ff_hot, sample 5 | transistors |
| HD3 at 0.6 Vpp output | at most -45 dBc | -69.6 dBc | ff_hot | transistors |
| Analog supply power | at most 3.6 mW | 2.47 mW | tt | transistors |
| Model rejection at 20.625 MHz against the transistors | within 3 dB | 2.98 dB | ss_cold | model and transistors |
| Phase margin, least of three loops | at least 60 deg | 79.2 deg | tt | transistors |
| Start-up, ramp end to settled samples | at most 1000 ns | 261 ns | tt | transistors |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | RTL |
| Failed checks of the sequencer's testbench around the model | 0 | 0 | Icarus | RTL and model |
| Setup slack, slow and fast corners, 5 % derate | at least 0 ns | 7.67 ns | slow | routed sequencer |
| Hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.12 ns | fast | routed sequencer |
| Detailed-route and antenna violations | 0 | 0 | | routed sequencer |
| Model rejection of 15 to 40 MHz (stretch) | at least 46 dB | 53.2 dB | tt | model |
| Input noise 0.1 to 2.5 MHz, estimate (stretch) | at most 150 uV | 105 uV | ss_cold | transistors, .noise |

The project's own rows are listed below from the same run. They hold the integrator, the sample-and-hold, the drivers and the passband gain to the figures that the design relies on.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Z_vg, virtual-ground impedance | 200 to 600 ohm | 262 ohm (408 ohm at ss_cold) | ff_hot |
| Inverter bias over peak DAC current at 0.6 Vpp | at least 5 | 5.27 | ss_cold |
| Track-gate turn-off error | within 1 % | 0.39 % (0.44 % with mismatch) | ff_hot |
| Common-mode step at track-off | within 3 mV | 1.54 mV | ff_hot |
| Passband gain at 312.5 kHz, tt | within 0.2 dB of 0 dB | -0.05 dB | tt |
| Model passband gain at 312.5 kHz, tt | within 0.2 dB of 0 dB | -0.07 dB | tt |
| Track off to reset on | at least 200 ps | 674 ps | ff_hot |
| Reset off to first bit on | at least 100 ps | 5815 ps | ss_cold |
| Spread of the bit edges | at most 20 ps | 16.3 ps | ff_hot |
| Each recovered weight against the DAC's conductances | at most 0.1 LSB | 0.091 LSB | ss_cold, sample 2 |

The passband gain at 312.5 kHz follows the product of the poly resistance and the MIM capacitance. The same run gives the following gain at each corner, on transistors and in the model.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Passband gain, transistors | -0.05 dB | -1.83 dB | +1.73 dB |
| Passband gain, model | -0.07 dB | -1.84 dB | +1.64 dB |

signoff/fa_dac.toml signs off the drawn DAC alone. It gives zero DRC errors in KLayout and Magic, an LVS match of 166 devices and 22 ports, and a worst DC bit weight of 0.30 LSB against binary over ten mismatch samples a corner, against a limit of 0.75 LSB. The block measures 84.76 um by 83.02 um (7037 um2). The short block benches also run at fourteen crossings of supply, temperature, process and passives in signoff/crossings.toml, where every row holds (Design notes, section 18).

The model meets its 3 dB agreement with 0.02 dB to spare at ss_cold. A transistor sweep of all 81 grid tones (`make sweep` on commit 53a8ad1, whole channel with the extracted fa_dac, outside CI) shows that the drawn DAC holds a second floor above 25 MHz, about 52 dB at tt and 50.5 dB at ss_cold, 2.4 to 3.3 dB above the band edge. Record C of the tones bench now takes its six tones where that sweep is worst over the corners (37.8 to 39.4 MHz), so CI watches that floor too. In the same runs the model is 3.3 to 6.4 dB optimistic against the sweep's least figure and up to 8.4 dB in a 5 MHz band, against the 1 and 2 dB that the design review set, and these figures stand on the pending list (Design notes, sections 21 and 22).

## 3. Rejection and bit weights over 30 samples

`make mismatch` runs the tones and weights benches at ss_cold with 30 fixed-seed mismatch samples on the extracted fa_dac, outside CI. It gave the figures below, failures included.

| Row at ss_cold, 30 samples | Limit | Worst | Mean | Sigma | Samples outside |
|---|---|---|---|---|---|
| Rejection of 15 to 40 MHz | at least 40 dB | 46.28 dB | 46.96 dB | 0.44 dB | 0 |
| Bit weights against binary | at most 0.75 LSB | 0.242 LSB | 0.153 LSB | 0.050 LSB | 0 |
| Recovered weights against the DAC's conductances | at most 0.1 LSB | 0.092 LSB | 0.084 LSB | 0.004 LSB | 0 |

The run took 5 min 48 s on 8 cores, on commit 3c78910, whose circuits and benches are those of commit 19d7690 but for the sample_hold bench, which this run does not use. `signoff sim` judges every row of a bench at the corner that it is given, so it also reports the passband_gain row, which holds at tt alone, as missed at ss_cold (-1.83 dB), and make marks that exit status as ignored.

## 4. fa_dac layout

Both halves are one row of 94 res_high_po units (90 live, a ring of dummies around them), mirrored about the centre, with the unit gates of bits 4 to 7 in a row above and the string gates in a row below. doc/fa_dac_layout.md gives the floor plan, which unit of which bit sits where, and the wiring. The picture below is drawn from the GDS by `make plots`.

![fa_dac layout](doc/fa_dac_layout.png)

## 5. Model

model/fa_channel_model.sv is a real-number SystemVerilog model of the whole channel. Each half integrates (v_x - v_vg) / (R_s + Z_vg + 1/G(code)) onto C_f, with the virtual ground following the output by the inverter's gain, each bit's switched charge at its edges, the DAC's input-to-virtual-ground feedthrough, each half's trip point and the track gate's turn-off step. The model bench (tools/fa_model.py, the decks in benches/model/) simulates the DAC, integrator and track-gate blocks at the corner being judged, with the extracted fa_dac, writes the model's parameters from them, sweeps 0.1 to 40 MHz in Icarus and runs one transistor record with a 312.5 kHz and a 20.625 MHz tone for the agreement row. It took 3 min 52 s to 3 min 57 s a corner in the CI run of commit 53a8ad1, 85 to 89 s of it in the block decks, 8 s in Icarus and 136 to 144 s in the transistor record. The picture below comes from `make sweep` on commit 53a8ad1 and sets the model beside the transistor sweep of the 81 grid tones at each corner.

![Model response with the transistor sweep](doc/model_response.png)

## 6. Use

Two commands cover a fresh machine of this project's kind (sky130A under `PDK_ROOT`, ngspice, Icarus, Magic, Netgen, KLayout with its Python module in `PYTHON_EXE`, and the sign-off tool installed). Both make `.venv` with the pinned packages of requirements.txt when it is missing.

| Command | What it does |
|---|---|
| `make` | Checks that the committed table package is the table script's output, builds the sequencer for d_cosim and the fa_dac layout, runs every bench of the channel at the typical corner (the model bench with it) and prints its figures, runs the sequencer's reset test and self-checking testbench, and prints the pending list. It exits 0 when everything that is built works |
| `make test` | Runs what CI runs: the build from source, the project's own tests, `signoff run` on each configuration in signoff/, and then the pending list |
| `make mismatch` | Rejection and bit weights at ss_cold over 30 samples (section 3), outside CI |
| `make sweep` | The model bench and the transistor sweep of all 81 grid tones (bench sweep, ten runs a corner) at tt, ss_cold and ff_hot, the tables of both in the datasheet with doc/model_response.png, misses too, and the transistor figures from which the table script picks record C's tones, outside CI. Run `python3 tools/fa_table.py` after it to renew the tones |
| `make step-response` | The step response of the window at every code edge (bench step) at tt and ss_cold, outside CI |
| `make flow` | The sequencer through the stock OpenROAD flow, with its slack and violation figures (also run by `make test`) |
| `make common-mode` | Tones at tt with the source common mode 50 mV above and below vcm, outside CI |
| `make plot-runs` | The weights run (tt, ss_cold and ff_hot, 5 samples) and the offset run (tt and ss_cold, 20 samples) that the plots read, outside CI |
| `make plots` | Redraws doc/fa_dac_layout.png from the GDS, and doc/fa_weights.png and doc/fa_offset.png from the run folders of `make plot-runs` |

`.ci/run` installs the Debian package of any command that the build calls and that the machine lacks, checks for the tools that no package gives, and calls `make test`.

## 7. Sign-off and run time

The project needs `signoff`, the sign-off tool installed on this machine. It runs the benches at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch samples where the specification asks for them, and holds every figure to the locked limits in signoff/channel.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints at the end of every run.

The whole CI run, `.ci/run` on a fresh clone of commit 53a8ad1 with `shared/` beside it, an empty HOME and 8 cores, took 36 min 21 s and ended in SIGNOFF PASS on all three configurations: the channel (27 of 27 rows, 5 of 5 planted faults), signoff/crossings.toml and signoff/fa_dac.toml, with 190 of the project's tests passed and the one listed miss. The same run of commit 68574c6 took 57 min 37 s. The table below splits both by stage, as each stage reported its own time.

| Stage | Commit 68574c6 | Commit 53a8ad1 |
|---|---|---|
| Python environment, table check, sequencer and fa_dac builds, unit tests | about 45 s | about 37 s |
| Channel rows, signoff/channel.toml, with the model bench and the flow | 1966 s | 1347 s |
| Five planted faults of the channel | 313 s | 236 s |
| Crossings, signoff/crossings.toml | 979 s | 534 s |
| fa_dac: DRC, LVS, extraction, DC weights and the layout fault | 31 s | 27 s |

The benches held 22,803 s of simulation in the first run and 13,986 s in the second, which `tools/fa_times.py` reads from the run folders (wall time of each run, eight at once on 8 cores). The table below gives them bench by bench.

| Bench | Runs | Total, 68574c6 | Total, 53a8ad1 | Longest run, 53a8ad1 |
|---|---|---|---|---|
| channel tones | 18 | 6262 s | 3572 s | 283 s |
| channel weights | 15 | 3983 s | 3125 s | 221 s |
| channel offset | 40 | 1457 s | 1047 s | 32 s |
| channel linearity | 3 | 1037 s | 792 s | 265 s |
| channel model | 3 | 843 s | 703 s | 237 s |
| channel sample_hold, passband, startup, power, bias, drivers and the rest | 41 | 1831 s | 1247 s | 144 s |
| flow (ORFS on two cores, and the figures) | 1 | 194 s | 174 s | 174 s |
| crossings startup | 14, then 13 | 1781 s | 1005 s | 100 s |
| crossings tones | 3, then 2 | 1168 s | 509 s | 283 s |
| crossings offset, sample_hold, bias, drivers and integrator | 70, then 65 | 2139 s | 1228 s | 36 s |
| faults of the channel | 7 | 692 s | 513 s | 228 s |
| fa_dac DC weights | 30 | 85 s | 69 s | 3 s |

Two changes made the difference, and neither eases a row, removes a sample or shortens a record. The transient benches use the KLU solver (signoff/common/blocks.toml), which gives every tone of a tones run the same figure to 0.001 dB. The noise bench and the model bench's DAC deck keep Sparse, because KLU has no noise analysis and that deck's operating point does not converge with it (Design notes, section 23). The crossings no longer run the crossing of ss devices, 1.62 V, -20 C and high passives, which is the channel's own ss_cold corner, with the same benches and limits.

One tones run at tt was profiled with `.option acct`, seven runs sharing the 8 cores (Design notes, section 24). It takes 24,579 time points, 567 of them rejected, and 108,308 Newton iterations. With Sparse 1.3 it took 373 s, of which 241 s device load and 81 s factorisation. With KLU it takes 268 s, 10.9 ms a point, of which 197 s device load, 32 s factorisation, 8 s solve, 10 s truncation and 20 s for events, the co-simulated sequencer and the rest. The drivers hold 184 of the 278 MOSFETs that each iteration evaluates, fa_dac 76 and the integrators, sample-and-holds and reference 18. The schematic fa_dac takes about as many points (25,151). Device bypass, a longer maximum step, gear integration and a looser XSPICE trtol each moved a tone by 0.31 to 3.47 dB and were not taken, and trtol, vntol and abstol changed nothing, because the points are set by the clock's and the sequencer's breakpoints and the drivers' edges, about 43 a clock period.

A later clean-clone run of commit 70bdf67, whose circuits, benches and configurations are those of 53a8ad1, took 34 min 59 s with 13,274 s of simulation and gave the same figures, which shows how much the total moves with the machine's load. The first run still holds 1,986 s, and the later one 1,274 s, more than the 12,000 s that would let it finish on a 2-core machine within CI's 120 minutes, and this stands on the pending list. The channel's locked rows hold about 10,100 s on their own, mostly the 18 tones runs and 15 weights runs of about 200 s each, and each crossing adds about 172 s of short whole-channel runs. One change to the benches' structure would close about half the gap: one whole-channel run a crossing that gives the start-up, offset, sample-and-hold, bias and driver figures together, about 100 s in place of 172 s, some 950 s in all, with a check that each figure equals that of its own bench. No change was found for the rest that keeps every locked row, sample and record. A 2-core run also pays less for runs sharing the memory: one offset run took 18.3 s alone against 26 s in the CI run.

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
