# hackle-sieve

hackle-sieve is a filtering-by-aliasing (FA) baseband channel for a software-defined radio receiver in SKY130. One pseudo-differential channel samples at 5 MHz. Each output sample is an analog FIR filter over one 200 ns window, formed by a periodically time-varying resistor (an 8-bit conductance DAC of res_high_po units, drawn as a common-centroid array) feeding a self-biased inverter integrator. Blockers from 15 to 40 MHz are rejected ahead of the ADC, so none aliases onto the wanted signal.

An 80 MHz clock divides each window into sixteen 12.5 ns slots. Slot 0 resets the integrators, slots 1 to 14 apply the coefficient codes, and slot 15 tracks the integrator outputs onto the 1 pF ADC loads. A SystemVerilog sequencer steps the coefficient table, and transistor-level drivers retime every code, phase and frame edge.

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

The table below gives the worst value of each row over the corners (tt, ss_cold and ff_hot) and, where the row asks for them, over the fixed-seed mismatch samples. Every figure comes from `signoff run signoff/channel.toml` in the clean-clone CI run of commit 19d7690 (section 6). fa_dac is simulated as its extracted layout (capacitance only) in every bench that contains it. The integrator, sample-and-hold, reference and drivers are not drawn yet and are simulated as schematics with junction areas and estimated wire loads.

| Row | Limit | Worst | Where | fa_dac |
|---|---|---|---|---|
| Rejection of 15 to 40 MHz against 312.5 kHz, typical | at least 40 dB | 49.4 dB | tt | extracted |
| Rejection, every corner | at least 40 dB | 47.1 dB | ss_cold | extracted |
| Rejection with mismatch (5 samples a corner) | at least 40 dB | 46.3 dB | ss_cold, sample 2 | extracted |
| Droop at 937.5 kHz | at most 1 dB | 0.13 dB | ss_cold | extracted |
| Output offset, 3 sigma of 20 samples | at most 12 mV | 4.8 mV | tt (4.3 mV at ss_cold) | extracted |
| Bit weights against binary (5 samples a corner) | at most 0.75 LSB | 0.25 LSB | ff_hot, sample 5 | extracted |
| Recovered weights against the DAC's conductances | at most 0.1 LSB | 0.091 LSB | ss_cold, sample 2 | extracted |
| HD3 at 0.6 Vpp output | at most -45 dBc | -69.6 dBc | ff_hot | extracted |
| Analog supply power | at most 3.6 mW | 2.47 mW | tt | extracted |
| Phase margin, least of three loops | at least 60 deg | 79.2 deg | tt | extracted |
| Start-up, ramp end to settled samples | at most 1000 ns | 261 ns | tt | extracted |
| Input noise 0.1 to 2.5 MHz, estimate (stretch) | at most 150 uV | 105 uV | ss_cold | extracted |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | none |

The project's own rows are listed below from the same run. They hold the integrator, the sample-and-hold, the drivers and the passband gain to the figures that the design relies on.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Z_vg, virtual-ground impedance | 200 to 600 ohm | 262 ohm (408 ohm at ss_cold) | ff_hot |
| Inverter bias over peak DAC current at 0.6 Vpp | at least 5 | 5.27 | ss_cold |
| Track-gate turn-off error | within 1 % | 0.39 % (0.44 % with mismatch) | ff_hot |
| Common-mode step at track-off | within 3 mV | 1.54 mV | ff_hot |
| Passband gain at 312.5 kHz, tt | within 0.2 dB of 0 dB | -0.05 dB | tt |
| Track off to reset on | at least 200 ps | 674 ps | ff_hot |
| Reset off to first bit on | at least 100 ps | 5815 ps | ss_cold |
| Spread of the bit edges | at most 20 ps | 16.3 ps | ff_hot |
| Each recovered weight against the DAC's conductances | at most 0.1 LSB | 0.091 LSB | ss_cold, sample 2 |

The passband gain at 312.5 kHz follows the product of the poly resistance and the MIM capacitance. The same run gives the following gain at each corner.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Passband gain | -0.05 dB | -1.83 dB | +1.73 dB |

signoff/fa_dac.toml signs off the drawn DAC alone. It gives zero DRC errors in KLayout and Magic, an LVS match of 166 devices and 22 ports, and a worst DC bit weight of 0.30 LSB against binary over ten mismatch samples a corner, against a limit of 0.75 LSB. The block measures 84.76 um by 83.02 um (7037 um2). The short block benches also run at fourteen crossings of supply, temperature, process and passives in signoff/crossings.toml, where every row holds (doc/design_notes.md, note 18).

The model rows, the sequencer's bench around the model and the OpenROAD flow are not built yet and stand in signoff/pending with the parts that are still to come.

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

## 5. Use

Two commands cover a fresh machine of this project's kind (sky130A under `PDK_ROOT`, ngspice, Icarus, Magic, Netgen, KLayout with its Python module in `PYTHON_EXE`, and the sign-off tool installed). Both make `.venv` with the pinned packages of requirements.txt when it is missing.

| Command | What it does |
|---|---|
| `make` | Checks that the committed table package is the table script's output, builds the sequencer for d_cosim and the fa_dac layout, runs every built bench of the channel at the typical corner and prints its figures, runs the sequencer's reset test, and prints the pending list. It exits 0 when everything that is built works |
| `make test` | Runs what CI runs: the build from source, the project's own tests, `signoff run` on each configuration in signoff/, and then the pending list |
| `make mismatch` | Rejection and bit weights at ss_cold over 30 samples (section 3), outside CI |
| `make plots` | Redraws doc/fa_dac_layout.png from the GDS |

`.ci/run` installs the Debian package of any command that the build calls and that the machine lacks, checks for the tools that no package gives, and calls `make test`.

## 6. Sign-off and run time

The project needs `signoff`, the sign-off tool installed on this machine. It runs the benches at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch samples where the specification asks for them, and holds every figure to the locked limits in signoff/channel.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints at the end of every run.

The whole CI run, `.ci/run` on a fresh clone of commit 19d7690 with `shared/` beside it, an empty HOME and 8 cores, took 7 min 36 s and ended in SIGNOFF OPEN on the channel (every failing row on the pending list), SIGNOFF PASS on signoff/crossings.toml and SIGNOFF PASS on signoff/fa_dac.toml. The table below splits it by stage, as each stage reported its own time.

| Stage | Time |
|---|---|
| Python environment, table check, sequencer and fa_dac builds, unit tests | the rest, about 10 s |
| Channel rows, signoff/channel.toml | 272 s |
| Three planted faults of the channel | 49 s |
| Crossings, signoff/crossings.toml | 119 s |
| fa_dac: DRC, LVS, extraction, DC weights and the layout fault | 6 s |

The benches add up to 45 min of simulation, which `tools/fa_times.py` reads from the run folders of the same run (wall time of each run, several at once on 8 cores). The table below gives the largest shares.

| Bench | Runs | Total | Longest run |
|---|---|---|---|
| channel tones | 18 | 877 s | 51 s |
| channel weights | 15 | 573 s | 39 s |
| channel offset | 40 | 201 s | 5 s |
| crossings startup | 14 | 198 s | 18 s |
| crossings tones | 3 | 158 s | 63 s |
| channel linearity | 3 | 144 s | 50 s |
| channel sample_hold | 18 | 90 s | 5 s |
| channel passband | 3 | 80 s | 28 s |
| every other bench and fault | 125 | 386 s | 48 s |

One tones run at ss_cold with the extracted fa_dac took 48 s on one core of an otherwise idle machine (`signoff sim signoff/channel.toml tones --corner ss_cold --samples 0 -j 1`). The two CI runs of the first-cut channel took 31 min 36 s and 33 min 47 s with other simulations sharing the machine. Their run logs are not kept, so the difference cannot be split between load and machine. No row was eased and no sample or record was shortened to reach the present time.

## 7. Repository

| Folder | Contents |
|---|---|
| cir/ | One hand-written SPICE subcircuit a block, and the top level fa_channel |
| layout/ | The klayout.db script that draws fa_dac, and the script that draws its picture |
| benches/ | ngspice benches, one a row or block |
| rtl/ | The sequencer and its generated table package |
| tb/ | The sequencer's reset test |
| tools/ | Table design, tones analysis, weight solver, sample spread, run times and other bench measurements |
| tests/ | Tests of the tools, and planted faults in tests/faults/ |
| signoff/ | The channel, fa_dac and crossings configurations, the cells and benches that the channel and crossings share (signoff/common/), the locked limits and the pending list |
| doc/ | Design review, design notes, fa_dac layout |
