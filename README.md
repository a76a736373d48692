# hackle-sieve

hackle-sieve is a filtering-by-aliasing (FA) baseband channel for a software-defined radio receiver in SKY130. One pseudo-differential channel samples at 5 MHz. Each output sample is an analog FIR filter over one 200 ns window, formed by a periodically time-varying resistor (an 8-bit conductance DAC of res_high_po units) feeding a self-biased inverter integrator. Blockers from 15 to 40 MHz are rejected ahead of the ADC, so none aliases onto the wanted signal.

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

The table below gives the worst value of each row over the corners (tt, ss_cold and ff_hot) and, where the row asks for them, over the fixed-seed mismatch samples. Every figure comes from the schematic netlists, from one whole `signoff run signoff/channel.toml` in the clean-clone CI run described at the end of this section. No block is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Rejection of 15 to 40 MHz against 312.5 kHz, typical | at least 40 dB | 55.9 dB | tt |
| Rejection, every corner | at least 40 dB | 52.5 dB | ss_cold |
| Rejection with mismatch (5 samples a corner) | at least 40 dB | 50.1 dB | ss_cold, sample 4 |
| Droop at 937.5 kHz | at most 1 dB | 0.13 dB | ss_cold |
| Output offset, 3 sigma of 20 samples | at most 12 mV | 4.1 mV | tt (3.7 mV at ss_cold) |
| Bit weights against binary (5 samples a corner) | at most 0.75 LSB | 0.24 LSB | ss_cold, sample 4 |
| Recovered weights against the DAC's conductances | at most 0.1 LSB | 0.080 LSB | ss_cold, sample 5 |
| HD3 at 0.6 Vpp output | at most -45 dBc | -60.7 dBc | ss_cold |
| Analog supply power | at most 3.6 mW | 2.47 mW | tt |
| Phase margin, least of three loops | at least 60 deg | 78.7 deg | tt |
| Start-up, ramp end to settled samples | at most 1000 ns | 261 ns | tt |
| Input noise 0.1 to 2.5 MHz, estimate (stretch) | at most 150 uV | 106 uV | ss_cold |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus |

The project's own rows hold Z_vg between 200 and 600 ohm (216 ohm worst, at ff_hot), the inverter bias at five times the peak DAC current or more (5.27 at ss_cold), track off at least 200 ps before reset on (617 ps), reset off at least 100 ps before any bit on (5.8 ns), and every bit edge within 20 ps of the others (14 ps).

The passband gain at 312.5 kHz is +0.7 dB at tt, -1.6 dB at ss_cold and +2.5 dB at ff_hot (tones bench, same run), which follows the product of the poly resistance and the MIM capacitance. The model rows, the sequencer's bench around the model and the OpenROAD flow are not built yet and stand in signoff/pending with the parts that are still to come.

One tones run (35 windows) took 2 min 48 s at ss_cold on one core, with `signoff sim signoff/channel.toml tones --corner ss_cold` on an otherwise lightly loaded machine (166 s of it in ngspice), and one offset run took 27 s at tt. The whole CI run, `.ci/run` on a fresh clone with 8 cores and an empty HOME, took 33 min 47 s, of which the specification's rows took 30 min and the three planted faults 3 min. Repeated on a later commit that changed only comments and documents, it gave the same figures in 31 min 36 s. Other simulations shared the machine during both runs.

## 3. Use

Two commands cover a fresh machine of this project's kind (sky130A under `PDK_ROOT`, ngspice, Icarus, and the sign-off tool installed):

| Command | What it does |
|---|---|
| `make` | Checks that the committed table package is the table script's output, builds the sequencer for d_cosim, then runs the whole channel at the typical corner and prints its figures |
| `make test` | Runs what CI runs: the build from source, the project's own tests, `signoff run` on each configuration in signoff/, and then the list of open items |

`make` and `make test` need Python with numpy and scipy on `PATH`; `.ci/run` makes that environment in `.venv` and calls `make test`.

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on this machine. It runs the benches at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch samples where the specification asks for them, and holds every figure to the locked limits in signoff/channel.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints at the end of every run.

## 5. Repository

| Folder | Contents |
|---|---|
| cir/ | One hand-written SPICE subcircuit a block, and the top level fa_channel |
| benches/ | ngspice benches, one a row |
| rtl/ | The sequencer and its generated table package |
| tb/ | The sequencer's reset test |
| tools/ | Table design, tones analysis, weight solver and other bench measurements |
| tests/ | Tests of the tools, and planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, design notes |
