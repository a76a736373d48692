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

RESULTS_TABLE

## 3. Use

Two commands cover a fresh machine of this project's kind (sky130A under `PDK_ROOT`, ngspice, Icarus, and the sign-off tool installed):

| Command | What it does |
|---|---|
| `make` | Builds the table package and the sequencer, then runs the whole channel at the typical corner and prints its figures |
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
