# hackle-sieve datasheet

hackle-sieve is a filtering-by-aliasing (FA) baseband channel in SKY130 for a software-defined radio receiver. One pseudo-differential channel delivers one held sample every 200 ns (5 MHz). Each sample is an analog FIR filter over its own window, so blockers from 15 to 40 MHz, which the 5 MHz sampling would fold onto the wanted band, are rejected before the ADC.

Each half of the channel is an 8-bit conductance DAC of res_high_po units feeding a self-biased inverter integrator. An 80 MHz clock divides the window into sixteen 12.5 ns slots. A SystemVerilog sequencer steps a 14-tap coefficient table through the DAC, and transistor-level drivers retime every code, phase and frame edge. A track gate in each half then holds the integrator output on the ADC load.

The block diagram below shows one half in full. The half fed by inn drives outp, so the channel is non-inverting.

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

## How a window forms a sample

The integrator is reset in slot 0. In slots 1 to 14 the DAC connects the source leg to the virtual ground through the conductance of that slot's code, and the leg current is integrated on the feedback capacitor C_f. In slot 15 the track gate copies the integrator output onto the 1 pF ADC load, and it holds that value once track is off. The held differential output is the input weighted by the window function g(tau):

```
y = integral over the window of g(tau) x(t0 - tau) dtau

g(tau) = 1 / (C_f (R_s + Z_vg + R_dac(code)))     in slots 1 to 14
g(tau) = 0                                         in slots 0 and 15
```

x is the differential input, t0 the end of the last tap and tau the time before it. R_s is the source resistance of one leg (500 ohm, half of the 1 kOhm differential source). Z_vg is the impedance of the integrator's virtual ground, the inverter's 1/g_m plus its 125 ohm input resistor. R_dac(code) is the DAC resistance at the slot's code, 16 R_u (1 + s) / code for a unit of R_u with a gate that adds the share s to each branch. C_f is 20.4 pF (twelve MIM units), which gives 0 dB at 312.5 kHz with the table below. Because R_s and Z_vg stand in series with every tap, the codes are mapped through them and not through the DAC alone.

The table is symmetric, so the filter has linear phase. The following codes stand in the sequencer's table package.

| Slot | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Code | 4 | 18 | 46 | 92 | 152 | 214 | 255 | 255 | 214 | 152 | 92 | 46 | 18 | 4 |

The table script maps the taps with R_u of 50 kOhm, s of 2.5 % and a series term R_s + Z_vg of 801 ohm. Z_vg is taken as 301 ohm, the 300.8 ohm that `signoff sim signoff/channel.toml integrator --corner tt` gives on the schematic integrator. Its filter model, which has no switched charge, gives a least rejection of 52.95 dB (at 18.4 MHz) and a droop of 0.125 dB at 937.5 kHz for these codes (model, `python3 tools/fa_table.py --check` as run by `make build`). On transistors the least rejection is lower, because each DAC gate dumps the charge of its switched nodes into the virtual ground when it turns on (Design notes, section 15, "Switched charge of the drawn DAC").

## 1. Pins

The table below lists every port of fa_channel in the order of its subcircuit.

| Pin | Direction | Description |
|---|---|---|
| inp | analog input | Positive input leg, into the p half of fa_dac |
| inn | analog input | Negative input leg, into the n half of fa_dac |
| outp | analog output | Held output of the n half, into a 1 pF ADC load to vss |
| outn | analog output | Held output of the p half, into a 1 pF ADC load to vss |
| vcm | analog output | Common-mode reference for the source, a replica of the integrators' trip point with 6.8 pF of decoupling on chip |
| clk | digital input | 80 MHz clock, one period a slot |
| rst_n | digital input | Reset of the sequencer, active low, asserted at once and released two rising clk edges later |
| test_en | digital input | Test mode, sampled once a window (section 2.4) |
| tc7 to tc0 | digital input | test_code[7:0], sampled with test_en |
| frame | digital output | High during the reset slot. The ADC samples outp and outn on its falling edge |
| vdda | supply | Analog supply of the integrators, sample-and-hold, reference and the n-wells of the DAC gates, 1.8 V, specified from 1.62 to 1.98 V |
| vddd | supply | Supply of the sequencer bridges and the drivers, which also drive the DAC, reset and track gate lines, 1.8 V, specified from 1.62 to 1.98 V. The corners set it equal to vdda |
| vss | ground | Ground of both supplies and of the ADC loads |

Both clk edges are used, because the drivers retime the phases on the falling edge and the codes on the rising edge. The testbenches drive clk with a 50 % duty cycle and 100 ps edges. In simulation vss must be the ground node, since the sequencer's bridges are referred to ground.

The source must be biased at vcm. The channel's coefficients assume a resistive source of 500 ohm a leg, which forms R_s of every tap, and the testbenches reference both legs to vcm through it. vcm sits at the integrators' trip point, so a source at vcm drives no common-mode current into the virtual grounds.

The tolerance of the source common mode was run with the tones testbench at tt, with the source at vcm and 50 mV above and below it. The two offset runs come from `signoff sim signoff/channel.toml tones --corner tt --samples 0 --at source_cm=0.05,-0.05`, which `make common-mode` repeats, and the run at vcm from the same command without `--at`. The parameter source_cm of the channel harness is added to both source legs, and it is 0 in every other run. The table below gives the figures that the tones analysis printed, with fa_dac as its extracted layout and the other blocks as schematics. Rejection is the least of the 15 to 40 MHz tones against 312.5 kHz, and the offset is the mean output of the two zero-input windows of the same run, without mismatch.

| Source common mode | Rejection | Passband gain at 312.5 kHz | Output offset |
|---|---|---|---|
| vcm + 50 mV | 49.415 dB | -0.056 dB | -0.0836 mV |
| vcm | 49.427 dB | -0.052 dB | -0.0809 mV |
| vcm - 50 mV | 49.441 dB | -0.049 dB | -0.0783 mV |

A source common mode within 50 mV of vcm moves the rejection by at most 0.014 dB, the gain by at most 0.004 dB and the offset by at most 0.003 mV. The tolerance is stated as 50 mV either side of vcm, the range that was run. Larger offsets and the other corners were not run.

## 2. Operation

### 2.1 Window and slots

The sequencer counts sixteen slots on the rising edges of clk and decodes the phases and the code of each slot. The table below gives its outputs in every slot of a window in normal operation.

| Slot | code[7:0] | reset | track | frame |
|---|---|---|---|---|
| 0 | 0 | 1 | 0 | 1 |
| 1 | 4 | 0 | 0 | 0 |
| 2 | 18 | 0 | 0 | 0 |
| 3 | 46 | 0 | 0 | 0 |
| 4 | 92 | 0 | 0 | 0 |
| 5 | 152 | 0 | 0 | 0 |
| 6 | 214 | 0 | 0 | 0 |
| 7 | 255 | 0 | 0 | 0 |
| 8 | 255 | 0 | 0 | 0 |
| 9 | 214 | 0 | 0 | 0 |
| 10 | 152 | 0 | 0 | 0 |
| 11 | 92 | 0 | 0 | 0 |
| 12 | 46 | 0 | 0 | 0 |
| 13 | 18 | 0 | 0 | 0 |
| 14 | 4 | 0 | 0 | 0 |
| 15 | 0 | 0 | 1 | 0 |

fa_drivers retimes these outputs before they reach the analog blocks. The phases (reset, track and frame) are taken on the falling clk edge, half a slot after the sequencer changes them, and the codes on the rising edge after that, a whole slot after. Each code slot therefore starts half a slot after its phase slot. A DAC bit turns on half a slot after reset is off, and the last code slot ends half a slot before track turns off, so the held value carries all fourteen taps. Reset turns on only after track is off, because its driver waits for a delayed copy of its own edge.

### 2.2 Reset and start

rst_n asserts the sequencer's reset at once. In reset the sequencer holds code 0, reset on, track off and frame low. It leaves reset two rising clk edges after rst_n rises, and the reset state stands in for slot 0, so the first window after release starts at slot 1 and uses the table. In the channel testbenches, with the first rising clk edge at 5 ns and rst_n released at 20 ns, window n starts its reset slot at 48.75 ns + n 200 ns.

### 2.3 Frame and ADC sampling

frame is high during the reset slot, retimed with the other phases. The ADC samples the differential output on the falling edge of frame, at the end of the reset slot of the window that follows. Track is off by then, and the held value of window w stays on the 1 pF loads through slots 0 to 14 of window w + 1. Every channel testbench reads window w at the falling edge of frame in window w + 1 in the same way.

### 2.4 Test pin

When test_en is high, slots 1 to 14 of a window carry test_code in place of the table, and slots 0 and 15 keep code 0. The sequencer samples test_en and test_code[7:0] on the rising clk edge that ends slot 15 and starts its next window, and it holds the sampled code for exactly that one window. A code that must stand for several windows is therefore held on the pins for several windows. The sequencer's window leads the analog window by one slot, because the codes are retimed a whole slot later, so the weights testbench sets each code halfway through the analog window before.

### 2.5 Bit weights

The weights of the eight DAC bits are measured through the test pin, without access to the DAC itself. The weights testbench drives a DC input of 0.09 V differential, which keeps the full-scale output within 0.1 V of swing on each half, and holds test_en high. Each test code is held for one window after a window of code 0, so that what the reset slot leaves of a large sample does not reach the next reading. The codes are as follows:

- 0
- each single bit, 1 to 128
- full scale, 255
- 255 minus each bit, 254 to 127

Each reading is the held differential output of its window. The bits sum through a common series term, because R_s and Z_vg stand in series with the DAC at every code. The weight solver therefore fits the eighteen readings with the following model, in which G(code) is the sum of the bit gains g_i of the bits set in the code.

```
y(code) = G(code) / (1 + rho G(code)) + y0
```

The ten unknowns are the eight bit gains, the series term rho and the offset y0, fitted by least squares on readings scaled to the full-scale span. The weights are the gains normalised to a 255 LSB sum. The fit is refused, and the run gives no weights, when a required code is missing or repeated, when the full-scale reading does not exceed the zero-code reading, when a gain is not positive or rho is negative, or when the RMS residual exceeds 2e-4 of the full-scale reading. A weight 0.1 LSB off moves its readings by 3.9e-4 of full scale, so the residual limit refuses a lone reading about 0.3 to 0.45 LSB off. A smaller error passes and can move a weight by up to half its size.

The same run also measures each bit's own conductance as a reference. In each single-bit window the current of the 0 V source in each source leg is divided by the voltage between the DAC's input and virtual-ground ports, and the two halves are averaged. Two figures are then judged in every corner and mismatch sample.

| Figure | Definition | Limit |
|---|---|---|
| weight_error_lsb | Largest difference between a recovered weight and its binary value, 2^i | at most 0.75 LSB |
| recovery_error_lsb | Largest difference between a recovered weight and the normalised reference conductance of its bit | at most 0.1 LSB |

The plot below shows the difference between each recovered weight and its binary value for every corner and sample of one weights run (`signoff sim signoff/channel.toml weights --corner tt,ss_cold,ff_hot --samples 5`, extracted fa_dac, other blocks as schematics). The plot names its run in its footnote.

![Bit weights against binary](fa_weights.png)

## 3. Electrical characteristics

The corners are tt (1.80 V, 27 C, typical passives), ss_cold (ss devices, 1.62 V, -20 C, high resistance and capacitance) and ff_hot (ff devices, 1.98 V, 85 C, low resistance and capacitance), with vddd equal to vdda. fa_dac is simulated as its extracted layout (capacitance only) in every bench that holds it, and the integrators, sample-and-hold, reference and drivers as schematics with junction areas and estimated wire loads. Rows with mismatch use fixed seeds, five samples a corner (twenty for the offset).

<!-- characteristics: begin -->
The table below was written by tools/fa_characteristics.py from the clean-clone CI run of commit 53a8ad1 (`signoff run signoff/channel.toml`). Each cell is the worst figure of its row at that corner, over the mismatch samples where the row has them (a statistic where the row names one). A dash marks a corner at which the row is not judged.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| In-band 312.5 kHz tone separated from 15 to 40 MHz tones, typical corner | at least 40 dB | 49.43 | - | - | transistors |
| In-band 312.5 kHz tone separated from 15 to 40 MHz tones, every corner | at least 40 dB | 49.43 | 47.15 | 50.65 | transistors |
| Rejection of 15 to 40 MHz tones against 312.5 kHz, extracted DAC with mismatch | at least 40 dB | 48.91 | 46.34 | 50.01 | transistors, mismatch |
| Droop at 937.5 kHz against 312.5 kHz | at most 1 dB | 0.1284 | 0.1312 | 0.1281 | transistors |
| Untrimmed differential output offset at 3 sigma | -12 to 12 mV | -4.789 | -4.285 | - | transistors, mismatch |
| Worst recovered bit weight against binary, 255 LSB sum, extracted DAC with mismatch | at most 0.75 LSB | 0.2292 | 0.1767 | 0.2525 | transistors, mismatch |
| Recovered bit weights against the DAC's own conductances, same run | at most 0.1 LSB | 0.0853 | 0.0909 | 0.072 | transistors, mismatch |
| HD3 at 0.6 Vpp differential output and 312.5 kHz | at most -45 dBc | -80.9 | -75.14 | -69.62 | transistors |
| Analog supply power | at most 3.6 mW | 2.471 | - | - | transistors |
| Passband gain at 312.5 kHz | -0.2 to 0.2 dB | -0.052 | - | - | transistors |
| Least phase margin of the integrator and reference loops | at least 60 deg | 79.2 | 79.49 | 79.24 | transistors |
| Supply ramp end to settled reference and output samples | at most 1000 ns | 261.4 | 261.4 | 261.3 | transistors |
| Input noise 0.1 to 2.5 MHz, estimated from .noise and sampled kT/C (stretch) | at most 150 uV | 97.48 | 104.5 | 93.48 | transistors, .noise estimate |
| Virtual-ground impedance, which the coefficient table corrects for | 200 to 600 ohm | 300.8 | 408.2 | 261.7 | integrator schematic |
| Inverter bias over the peak DAC leg current at 0.6 Vpp output, both from one channel run | at least 5 | 16.23 | 5.272 | 32.05 | transistors |
| Turn-off error of the track gate, held over tracked differential value | -1 to 1 % | 0.03527 | 0.07076 | 0.3945 | transistors |
| Turn-off error of the track gate with mismatch | -1 to 1 % | 0.0551 | 0.1091 | 0.4419 | transistors, mismatch |
| Common-mode step of the held outputs at track-off | -3 to 3 mV | 0.09281 | 0.1248 | 1.537 | transistors |
| Track gate off to reset gate on | at least 200 ps | 834.6 | 1147 | 673.8 | drivers schematic |
| Reset gate off to the first DAC bit on | at least 100 ps | 5910 | 5815 | 5904 | drivers schematic |
| Spread of the DAC bit edges at one slot boundary | at most 20 ps | 6.596 | 11.14 | 16.29 | drivers schematic, extracted fa_dac load |
| Model rejection at 20.625 MHz against the transistor result | at most 3 dB | 2.479 | 2.976 | 1.01 | model against transistors |
| Model rejection from 15 to 40 MHz (stretch) | at least 46 dB | 53.19 | 53.58 | 53.91 | model |
| Model passband gain at 312.5 kHz, from the block simulations' C_f and DAC | -0.2 to 0.2 dB | -0.0686 | - | - | model |
| Sequencer outputs unknown after reset in Icarus | at most 0 | 0 | - | - | RTL in Icarus |
| Self-checking sequencer bench around the model, failed checks | at most 0 | 0 | - | - | RTL and model in Icarus |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 7.675 | - | - | routed sequencer, OpenSTA |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.1202 | - | - | routed sequencer, OpenSTA |
| Detailed-route and antenna violations of the routed sequencer | at most 0 | 0 | - | - | routed sequencer |
<!-- characteristics: end -->

The plot below shows the output offset of each of the twenty mismatch samples at tt and ss_cold, from the run that its footnote names, whose 3-sigma bounds equal those of the CI run above.

![Output offset of the mismatch samples](fa_offset.png)

The passband gain follows the product of the poly resistance and the MIM capacitance, so only its typical value is held to 0 dB. The same CI run gives the gain at 312.5 kHz at each corner below, from the tones bench without mismatch and from the model bench.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Passband gain, transistors | -0.05 dB | -1.83 dB | +1.73 dB |
| Passband gain, model | -0.07 dB | -1.84 dB | +1.64 dB |
| Droop at 937.5 kHz, model | 0.127 dB | 0.127 dB | 0.127 dB |

The noise row is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench combines .noise at held codes with the sampled kT/C terms.

The short block benches also run at the crossings of supply, temperature, process and passives (configuration signoff/crossings.toml), and every row holds there. Thirteen crossings are run there, and the fourteenth, ss devices at -20 C, 1.62 V and high passives, is the ss_cold corner above. The least rejection at a crossing is 45.8 dB, with ss devices at -20 C, 1.62 V and low passives, and Z_vg stays within 219 to 423 ohm (the same CI run of commit 53a8ad1, `signoff run signoff/crossings.toml`, SIGNOFF PASS).

## 4. Model and sweep

The real-number model (model/fa_channel_model.sv) integrates each half's branch current, (v_x - v_vg) / (R_s + Z_vg + 1/G(code)), onto C_f, with the virtual ground following the output by the inverter's gain. It adds each bit's switched charge at its edges, the charge through the DAC's input-to-virtual-ground capacitance, the trip point of each half and the track gate's turn-off step. Every parameter comes from block decks that the model bench runs at the corner being judged, with fa_dac as its extracted layout. The same bench runs the whole channel on transistors with a 312.5 kHz and a 20.625 MHz tone and compares the two rejections.

<!-- sweep table: begin -->
The tables were written by tools/fa_sweep.py from the model and sweep benches of make sweep on commit 53a8ad1. Rejection is in dB against the 312.5 kHz tone. The model columns come from the model bench at each corner, and the transistor columns from the transistor sweep (bench sweep, ten runs of the tones bench's records a corner, whole channel, extracted fa_dac, no mismatch), which holds every grid tone. Where a tone lies in two records, the worse figure is given. A figure under the 40 dB limit is marked as a miss.

| MHz | tt model | ss_cold model | ff_hot model | tt transistors | ss_cold transistors | ff_hot transistors |
|---|---|---|---|---|---|---|
| 15.0000 | 56.1 | 55.6 | 60.5 | 50.2 | 47.8 | 51.9 |
| 15.3125 | 55.8 | 54.6 | 58.7 | 49.7 | 47.5 | 51.0 |
| 15.6250 | 55.2 | 53.9 | 57.5 | 49.4 | 47.1 | 50.7 |
| 15.9375 | 54.7 | 53.7 | 56.9 | 49.5 | 47.4 | 50.6 |
| 16.2500 | 54.4 | 53.6 | 56.5 | 49.7 | 47.8 | 51.0 |
| 16.5625 | 54.0 | 53.6 | 56.0 | 50.2 | 48.3 | 51.5 |
| 16.8750 | 53.7 | 53.6 | 55.5 | 50.6 | 49.1 | 52.1 |
| 17.1875 | 53.5 | 53.6 | 54.9 | 51.1 | 49.7 | 52.5 |
| 17.5000 | 53.3 | 53.6 | 54.4 | 51.7 | 50.5 | 52.9 |
| 17.8125 | 53.2 | 53.7 | 54.1 | 52.1 | 51.3 | 53.3 |
| 18.1250 | 53.3 | 53.8 | 53.9 | 52.6 | 52.1 | 53.7 |
| 18.4375 | 53.5 | 54.1 | 54.0 | 53.1 | 52.8 | 54.0 |
| 18.7500 | 53.9 | 54.6 | 54.2 | 53.6 | 53.5 | 54.5 |
| 19.0625 | 54.6 | 55.3 | 54.7 | 54.2 | 54.0 | 54.9 |
| 19.3750 | 55.5 | 56.1 | 55.5 | 54.9 | 54.9 | 55.8 |
| 19.6875 | 56.6 | 57.3 | 56.5 | 55.8 | 56.0 | 56.5 |
| 20.0000 | 58.0 | 58.7 | 57.9 | 56.9 | 57.2 | 57.7 |
| 20.3125 | 59.7 | 60.3 | 59.5 | 57.8 | 58.0 | 58.7 |
| 20.6250 | 61.5 | 62.1 | 61.5 | 59.0 | 59.0 | 60.0 |
| 20.9375 | 63.3 | 63.8 | 63.6 | 60.4 | 59.9 | 62.2 |
| 21.2500 | 64.4 | 64.9 | 65.6 | 62.0 | 61.5 | 63.6 |
| 21.5625 | 64.5 | 65.0 | 66.4 | 63.1 | 62.7 | 66.8 |
| 21.8750 | 63.8 | 64.4 | 65.9 | 65.1 | 63.6 | 68.0 |
| 22.1875 | 63.0 | 63.7 | 64.8 | 66.7 | 64.5 | 71.4 |
| 22.5000 | 62.4 | 63.1 | 63.9 | 67.0 | 63.8 | 71.6 |
| 22.8125 | 62.0 | 62.8 | 63.3 | 66.1 | 62.4 | 69.1 |
| 23.1250 | 61.9 | 62.7 | 63.1 | 64.5 | 61.0 | 66.7 |
| 23.4375 | 62.1 | 62.9 | 63.2 | 62.7 | 59.8 | 64.6 |
| 23.7500 | 62.6 | 63.3 | 63.7 | 60.8 | 58.1 | 62.6 |
| 24.0625 | 63.3 | 63.7 | 64.5 | 59.5 | 57.1 | 61.0 |
| 24.3750 | 64.2 | 64.0 | 65.4 | 58.0 | 55.8 | 59.6 |
| 24.6875 | 64.9 | 63.9 | 66.3 | 56.9 | 55.0 | 58.2 |
| 25.0000 | 65.2 | 63.4 | 66.7 | 56.4 | 54.4 | 57.3 |
| 25.3125 | 64.9 | 62.6 | 66.3 | 55.0 | 53.5 | 56.3 |
| 25.6250 | 64.1 | 61.6 | 65.3 | 54.1 | 52.5 | 55.3 |
| 25.9375 | 63.1 | 60.6 | 64.1 | 53.6 | 51.9 | 54.7 |
| 26.2500 | 62.1 | 59.8 | 62.9 | 53.0 | 51.5 | 54.1 |
| 26.5625 | 61.3 | 59.2 | 61.9 | 52.7 | 51.1 | 53.7 |
| 26.8750 | 60.7 | 58.7 | 61.2 | 52.3 | 51.1 | 53.4 |
| 27.1875 | 60.3 | 58.4 | 60.7 | 52.1 | 50.7 | 53.1 |
| 27.5000 | 60.2 | 58.4 | 60.4 | 52.0 | 50.8 | 53.0 |
| 27.8125 | 60.3 | 58.5 | 60.4 | 52.0 | 50.9 | 53.1 |
| 28.1250 | 60.7 | 58.9 | 60.7 | 51.8 | 50.8 | 53.1 |
| 28.4375 | 61.4 | 59.6 | 61.2 | 52.1 | 51.0 | 53.2 |
| 28.7500 | 62.4 | 60.6 | 62.1 | 52.1 | 51.2 | 53.5 |
| 29.0625 | 64.0 | 61.9 | 63.3 | 52.4 | 51.3 | 53.7 |
| 29.3750 | 66.2 | 63.9 | 65.0 | 52.7 | 51.8 | 54.1 |
| 29.6875 | 69.6 | 66.7 | 67.3 | 53.1 | 52.0 | 54.4 |
| 30.0000 | 76.0 | 71.4 | 70.5 | 53.0 | 52.2 | 55.0 |
| 30.3125 | 89.8 | 82.4 | 73.5 | 54.0 | 52.8 | 55.4 |
| 30.6250 | 73.5 | 76.4 | 72.4 | 54.5 | 53.4 | 56.3 |
| 30.9375 | 68.1 | 69.0 | 68.8 | 55.1 | 54.5 | 56.7 |
| 31.2500 | 64.8 | 65.1 | 65.9 | 55.9 | 55.4 | 57.8 |
| 31.5625 | 62.6 | 62.6 | 63.6 | 56.8 | 56.6 | 58.5 |
| 31.8750 | 60.9 | 60.7 | 61.9 | 57.8 | 57.8 | 59.6 |
| 32.1875 | 59.7 | 59.3 | 60.7 | 59.1 | 60.0 | 61.0 |
| 32.5000 | 58.7 | 58.3 | 59.7 | 60.6 | 62.3 | 62.0 |
| 32.8125 | 58.0 | 57.5 | 58.9 | 62.2 | 64.9 | 63.1 |
| 33.1250 | 57.4 | 56.9 | 58.4 | 63.9 | 68.6 | 63.7 |
| 33.4375 | 57.1 | 56.5 | 58.1 | 64.6 | 68.2 | 63.9 |
| 33.7500 | 56.9 | 56.3 | 57.9 | 64.6 | 65.7 | 63.0 |
| 34.0625 | 56.8 | 56.2 | 57.8 | 62.9 | 62.8 | 62.0 |
| 34.3750 | 56.8 | 56.2 | 57.9 | 61.1 | 59.8 | 60.3 |
| 34.6875 | 56.9 | 56.3 | 58.1 | 59.3 | 58.1 | 59.4 |
| 35.0000 | 57.1 | 56.5 | 58.3 | 57.2 | 56.4 | 58.0 |
| 35.3125 | 57.4 | 56.8 | 58.7 | 56.2 | 55.3 | 57.3 |
| 35.6250 | 57.7 | 57.1 | 59.2 | 55.3 | 53.9 | 55.9 |
| 35.9375 | 58.0 | 57.6 | 59.7 | 54.5 | 53.3 | 55.1 |
| 36.2500 | 58.4 | 58.0 | 60.2 | 53.7 | 52.3 | 54.4 |
| 36.5625 | 58.8 | 58.5 | 60.8 | 53.1 | 52.0 | 53.9 |
| 36.8750 | 59.1 | 58.9 | 61.3 | 52.6 | 51.3 | 53.5 |
| 37.1875 | 59.5 | 59.3 | 61.8 | 52.2 | 51.1 | 53.1 |
| 37.5000 | 59.8 | 59.8 | 62.2 | 52.0 | 50.8 | 53.0 |
| 37.8125 | 60.2 | 60.2 | 62.6 | 51.9 | 50.5 | 52.9 |
| 38.1250 | 60.5 | 60.6 | 63.0 | 51.8 | 50.5 | 52.9 |
| 38.4375 | 61.0 | 61.0 | 63.4 | 51.8 | 50.3 | 53.0 |
| 38.7500 | 61.5 | 61.5 | 63.8 | 52.0 | 50.6 | 53.2 |
| 39.0625 | 62.1 | 62.1 | 64.3 | 52.4 | 50.5 | 53.6 |
| 39.3750 | 62.9 | 62.8 | 65.0 | 52.8 | 51.0 | 54.0 |
| 39.6875 | 63.8 | 63.7 | 65.8 | 53.2 | 51.3 | 54.6 |
| 40.0000 | 64.9 | 64.9 | 66.8 | 54.3 | 51.9 | 55.3 |

The least figure in each 5 MHz band of the same runs is given below, model against transistors, with the frequency in MHz and the model's error (model less transistors).

| Corner | Band MHz | Model least | At | Transistors least | At | Error dB |
|---|---|---|---|---|---|---|
| tt | 15 to 20 | 53.2 | 17.8125 | 49.4 | 15.6250 | +3.8 |
| tt | 20 to 25 | 58.0 | 20.0000 | 56.9 | 24.6875 | +1.1 |
| tt | 25 to 30 | 60.2 | 27.5000 | 51.8 | 28.1250 | +8.4 |
| tt | 30 to 35 | 56.8 | 34.0625 | 53.0 | 30.0000 | +3.8 |
| tt | 35 to 40 | 57.1 | 35.0000 | 51.8 | 38.4375 | +5.3 |
| ss_cold | 15 to 20 | 53.6 | 16.2500 | 47.1 | 15.6250 | +6.4 |
| ss_cold | 20 to 25 | 58.7 | 20.0000 | 55.0 | 24.6875 | +3.6 |
| ss_cold | 25 to 30 | 58.4 | 27.5000 | 50.7 | 27.1875 | +7.7 |
| ss_cold | 30 to 35 | 56.2 | 34.0625 | 52.2 | 30.0000 | +3.9 |
| ss_cold | 35 to 40 | 56.5 | 35.0000 | 50.3 | 38.4375 | +6.2 |
| ff_hot | 15 to 20 | 53.9 | 18.1250 | 50.6 | 15.9375 | +3.3 |
| ff_hot | 20 to 25 | 57.9 | 20.0000 | 57.7 | 20.0000 | +0.2 |
| ff_hot | 25 to 30 | 60.4 | 27.5000 | 53.0 | 27.5000 | +7.4 |
| ff_hot | 30 to 35 | 57.8 | 34.0625 | 55.0 | 30.0000 | +2.8 |
| ff_hot | 35 to 40 | 58.3 | 35.0000 | 52.9 | 38.1250 | +5.5 |

The least figures over all 81 tones and the passband gain of the same runs are these.

| Corner | Model least | At MHz | Transistors least | At MHz | Error dB | Model gain dB | Transistor gain dB | Repeat spread dB |
|---|---|---|---|---|---|---|---|---|
| tt | 53.2 | 17.8125 | 49.4 | 15.6250 | +3.8 | -0.07 | -0.05 | 0.72 |
| ss_cold | 53.6 | 16.2500 | 47.1 | 15.6250 | +6.4 | -1.84 | -1.83 | 3.44 |
| ff_hot | 53.9 | 18.1250 | 50.6 | 15.9375 | +3.3 | 1.64 | 1.73 | 1.99 |
<!-- sweep table: end -->

The plot below shows the same runs, each model as a line and each transistor tone as a point. The ff_hot model run of `make sweep` ran its DAC block deck with KLU, which converged there, and its figures equal those of the model bench in CI.

![Model response with the transistor sweep](model_response.png)

In the runs of the tables above, the model follows the transistors (extracted fa_dac) near 20 to 25 MHz and is optimistic elsewhere, by 3.3 to 6.4 dB at the band edge and by up to 8.4 dB between 25 and 30 MHz. The transistors keep a floor of about 52 dB at tt and 50.5 dB at ss_cold above 25 MHz, where the model's response falls to a null near 30.3 MHz. Set side by side as complex gains, the two differ by 1.2e-3 to 2.4e-3 of the wanted gain, centred on the middle of the window, a charge at the code edges that the model does not hold. A string charges from the input over several ns before its gate turns on (about 22 ns for the bit 0 string), and each gate turns off 0.12 to 0.24 ns later after its clock edge than it turns on, while the model switches at the clock edge with each bit's charge taken from the input at that instant. Three changes to the model along these lines were tried and none met the design review's 1 dB without losing the agreement row (Design notes, section 22), so record C of the tones bench takes its tones from the transistor sweep, not from the model.

## 5. Layout

fa_dac is drawn by layout/fa_dac.py as one row of 94 res_high_po units (90 live, a ring of dummies around them), mirrored about the centre, with the unit gates of bits 4 to 7 in a row above and the string gates in a row below. It measures 84.76 um by 83.02 um, and its own configuration (signoff/fa_dac.toml) gives zero DRC errors in KLayout and Magic and an LVS match of 166 devices in the CI run of commit 53a8ad1. The picture below is drawn from the GDS by `make plots`.

![fa_dac layout](fa_dac_layout.png)

## 6. Sequencer

The sequencer (rtl/fa_sequencer.sv with its generated table package) is checked in Icarus by two testbenches, both run by the bench "sequencer". The reset test drives unknown inputs, resets with and without a clock and counts unknown outputs. The self-checking testbench (tb/fa_sequencer_tb.sv) puts the sequencer around the model with the typical-corner parameters of tests/cases/model_parameters_tt.txt and checks the following:

- the table in slot order, on the sequencer's outputs and on the codes that the model's retiming hands to the DAC
- reset in slot 0 and track in slot 15, with frame retimed as fa_drivers retimes it, high exactly in slot 0 and never with track
- the test pin holding a tester-driven code for exactly one window, then the table, and no effect of test_en outside the end of slot 15
- held samples of DC inputs and of a 312.5 kHz tone against the window's FIR sum of the table, within 3 % of the input level (finite gain costs about 2 % at tt)
- release from reset in the middle of a window, and no unknown output after reset

The sequencer also goes through the stock OpenROAD flow on sky130hd (tools/fa_flow.sh, flow/) at an 80 MHz clock, with slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a derate of 5 % on cell and net delays, and the flow's own make lvs left out. The script also proves the routed netlist equal to the RTL for 40 clocks from reset in Yosys. In the CI run of section 3 the flow took 174 s on two cores, and the routed sequencer gave the figures below.

| Figure | Value | Corner |
|---|---|---|
| Worst setup slack, 5 % derate | 7.67 ns | slow |
| Worst hold slack, 5 % derate | 0.12 ns | fast |
| Detailed-route DRC and antenna violations | 0 | |

## 7. Verification

Every row above is judged by `signoff run` on signoff/channel.toml, which CI runs on a clean clone with the crossings configuration (signoff/crossings.toml) and the drawn DAC's own configuration (signoff/fa_dac.toml). The planted faults below are patches that CI applies to a copy of the project, and each must turn its row from met to missed.

| Fault | Slip | Row that must fail |
|---|---|---|
| table_series_switch | The table mapped through a series term that holds the unit switch | function_typical |
| integrator_standard_vt | Standard-Vt inverter devices in the integrator | integrator_bias |
| integrator_half_feedback | C_f built of six MIM units in place of twelve | model_passband_gain |
| sequencer_code_no_reset | The code register left out of the sequencer's reset branch | sequencer_reset |
| sequencer_track_late | Track decoded from the present slot, so it rises one slot late | sequencer_bench |
| dac_dummy_tie_live_column | The substrate tie of the dummies drawn one column early, over a live unit | LVS of fa_dac |

The CI run of commit 53a8ad1 (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 36 min 21 s, against 57 min 37 s for commit 68574c6, and held 13,986 s of simulation against 22,803 s. The transient benches now use KLU, which gives the same figures, and the crossings no longer repeat the ss_cold corner. The table below splits the run by stage. README section 7 gives it bench by bench and the profile of one tones run.

| Stage | Time |
|---|---|
| Build from source and the project's tests | about 37 s |
| Channel rows, with the model bench (three corners, 3 min 52 s to 3 min 57 s a corner) and the flow (174 s) | 1347 s |
| Five planted faults of the channel | 236 s |
| Crossings | 534 s |
| fa_dac sign-off | 27 s |

The 13,986 s are more than the 12,000 s that let a CI run finish on a 2-core machine within its 120 minutes, and the item stays on the pending list (section 8).

## 8. Open items

Every binding row, stretch row and planted fault of the specification is built and met in the run of section 3. Four figures that the design review or the CI time budget set stay open on the pending list, which CI prints after every run.

| Item | Best figure | Target | Reason |
|---|---|---|---|
| Model against the transistor sweep, least over 81 tones | 3.8, 6.4 and 3.3 dB optimistic at tt, ss_cold and ff_hot | within 1 dB | The model takes each bit's switched charge from the input at the clock edge, while a string charges from the input over several ns before its edge and each gate turns off later after its clock edge than it turns on. Three changes along these lines were tried and each lost the agreement row (Design notes, section 22) |
| Model against the transistor sweep, least in each 5 MHz band | up to 8.4 dB optimistic (25 to 30 MHz, tt) | within 2 dB | As above |
| Model agreement at 20.625 MHz with margin | 2.48, 2.98 and 1.01 dB at tt, ss_cold and ff_hot | within 2 dB | Within the specification's 3 dB, but with 0.02 dB to spare at ss_cold |
| Simulation of a whole CI run | 13,986 s, and 13,274 s in a later run of commit 70bdf67 | 12,000 s | The locked rows of the channel hold about 10,100 s on their own, mostly 18 tones runs and 15 weights runs of about 200 s each, and the time points of a run are set by the clock edges. One run a crossing for its short benches would save about 950 s (README, section 7) |

The model's agreement row at 20.625 MHz holds with 0.02 dB to spare at ss_cold, so a change to the DAC, its layout or the table can tip it. The integrators, sample-and-hold, reference and drivers are not drawn, so their figures come from schematics with estimated wire loads.
