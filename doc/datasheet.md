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

Tables follow from the sign-off run.

## 4. Model and sweep

The real-number model (model/fa_channel_model.sv) integrates each half's branch current, (v_x - v_vg) / (R_s + Z_vg + 1/G(code)), onto C_f, with the virtual ground following the output by the inverter's gain. It adds each bit's switched charge at its edges, the charge through the DAC's input-to-virtual-ground capacitance, the trip point of each half and the track gate's turn-off step. Every parameter comes from block decks that the model bench runs at the corner being judged, with fa_dac as its extracted layout. The same bench runs the whole channel on transistors with a 312.5 kHz and a 20.625 MHz tone and compares the two rejections.

<!-- sweep table: begin -->
<!-- sweep table: end -->

![Model response with the transistor tones](model_response.png)
