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

The integrator is reset in slot 0. In slots 1 to 14 the DAC connects the source leg to the virtual ground through the conductance of that slot's code, and the current into the virtual ground is integrated on the feedback capacitor C_f. The strings of the lower four bits that the code leaves clear conduct into vd, a node at the input common mode (section 2.6). In slot 15 the track gate copies the integrator output onto the 1 pF ADC load, and it holds that value once track is off. The held differential output is the input weighted by the window function g(tau):

```
y = integral over the window of g(tau) x(t0 - tau) dtau

g(tau) = 1 / (C_f (R_s + (1 + R_s G_clear(code)) (Z_vg + R_dac(code))))    in slots 1 to 14
g(tau) = 0                                                                 in slots 0 and 15
```

x is the differential input, t0 the end of the last tap and tau the time before it. R_s is the source resistance of one leg (500 ohm, half of the 1 kOhm differential source). Z_vg is the impedance of the integrator's virtual ground, the inverter's 1/g_m plus its 125 ohm input resistor. R_dac(code) is the DAC resistance at the slot's code, 16 R_u (1 + s) / code for a unit of R_u with a gate that adds the share s to each branch. G_clear(code) is the conductance of the clear strings, (15 - n) / (16 R_u (1 + s)) for a code whose lower four bits read n, which loads each leg to vd. C_f is 20.4 pF (twelve MIM units), which gives 0 dB at 312.5 kHz with the table below. Because R_s, Z_vg and the clear strings act on every tap, each code is mapped through them and its own clear load, not through the DAC alone.

The table is symmetric, so the filter has linear phase. The following codes stand in the sequencer's table package.

| Slot | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Code | 4 | 18 | 46 | 92 | 153 | 215 | 255 | 255 | 215 | 153 | 92 | 46 | 18 | 4 |

The table script maps the taps with R_u of 50 kOhm, s of 2.5 %, R_s of 500 ohm and Z_vg of 301 ohm, the 300.8 ohm that `signoff sim signoff/channel.toml integrator --corner tt` gives on the schematic integrator. Its filter model, which has no switched charge, gives a least rejection of 54.46 dB (at 18.5 MHz) and a droop of 0.125 dB at 937.5 kHz for these codes (model, `python3 tools/fa_table.py --check` as run by `make build`). The script also prints the best table within two codes of each of these, 59.20 dB in the filter model, which lost 3.5 to 4.7 dB on transistors and is not taken (Design notes, section 26). On transistors the least rejection is lower than the filter model's, because each DAC gate dumps the charge of its switched nodes into the virtual ground when it turns on (Design notes, sections 15 and 25).

## 1. Pins

The table below lists every port of fa_channel in the order of its subcircuit.

| Pin | Direction | Description |
|---|---|---|
| inp | analog input | Positive input leg, into the p half of fa_dac |
| inn | analog input | Negative input leg, into the n half of fa_dac |
| outp | analog output | Held output of the n half, into a 1 pF ADC load to vss |
| outn | analog output | Held output of the p half, into a 1 pF ADC load to vss |
| vcm | analog output | Common-mode reference for the source, a replica of the integrators' trip point with 6.8 pF of decoupling on chip |
| clk | digital input | 80 MHz clock, one period a slot, with edges of 100 ps |
| rst_n | digital input | Reset of the sequencer, active low, asserted at once and released two rising clk edges later |
| test_en | digital input | Test mode, sampled once a window (section 2.4) |
| tc7 to tc0 | digital input | test_code[7:0], sampled with test_en |
| frame | digital output | High during the reset slot. The ADC samples outp and outn on its falling edge |
| vdda | supply | Analog supply of the integrators, sample-and-hold, reference and the n-wells of the DAC gates, 1.8 V, specified from 1.62 to 1.98 V |
| vddd | supply | Supply of the sequencer bridges and the drivers, which also drive the DAC, reset and track gate lines, 1.8 V, the same supply as vdda. With vddd at 1.62 V and vdda at 1.98 V, HD3 and droop fail with ss devices at -20 C |
| vss | ground | Ground of both supplies and of the ADC loads |

Both clk edges are used, because the drivers retime the phases on the falling edge and the codes on the rising edge. clk must have a 50 % duty cycle and edges of 100 ps, as in the testbenches, where it is driven through 50 ohm. With 1 ns edges the drivers' flip-flops pass each code to the DAC half a slot early, and rejection fails at ff_hot. In simulation vss must be the ground node, since the sequencer's bridges are referred to ground.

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
| 5 | 153 | 0 | 0 | 0 |
| 6 | 215 | 0 | 0 | 0 |
| 7 | 255 | 0 | 0 | 0 |
| 8 | 255 | 0 | 0 | 0 |
| 9 | 215 | 0 | 0 | 0 |
| 10 | 153 | 0 | 0 | 0 |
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

The weights of the eight DAC bits are measured through the test pin, without access to the DAC itself. The weights testbench drives a DC input of 0.09 V differential, which keeps the full-scale output within 0.1 V of swing on each half, and holds test_en high. Window 0 runs the table and serves as a warm-up, and windows 1 to 20 each hold one test code, in this order:

- 0
- each single bit, 1 to 128
- full scale, 255
- 0 and 255 again
- 255 minus each bit, 254 to 127

Each reading is the held differential output of its window. The bits do not sum alone, because R_s and Z_vg stand in series with the set bits and the clear strings load the source (section 2.6), and each reading carries a little of the one before it (section 2.7). The weight solver therefore fits the twenty readings with the following model, in which G_set is the sum of the bit gains g_i of the bits set in the code, G_clear the sum of the gains of the string bits (0 to 3) that the code leaves clear, and y_prev the reading of the window before, the warm-up window for the first code.

```
i(code) = G_set / ((1 + rho_s G_clear) (1 + zeta G_set) + rho_s G_set)
y(code) = i(code) + y0 + (y_prev - y0) (m + k i(code))
```

Readings and currents are in units of the full-scale span. The thirteen unknowns are the eight bit gains, the source term rho_s, the virtual-ground term zeta, the offset y0, the share m of the previous sample that reset leaves and the kickback term k, fitted by least squares on readings scaled to the full-scale span. The second readings of 0 and 255, each after a window of the other, pin m and k on pairs of readings of one code rather than on the weight model. The weights are the gains normalised to a 255 LSB sum. The fit is refused, and the run gives no weights, when a required code is missing, when a code other than 0 and 255 is read twice or those two more than twice, when the warm-up reading is missing, when the full-scale reading does not exceed the zero-code reading, when a gain is not positive or rho_s or zeta is negative, when m exceeds 1e-2 or k 2e-2 in size, or when the RMS residual exceeds 2e-4 of the full-scale reading. A weight 0.1 LSB off moves its readings by 3.9e-4 of full scale, so the residual limit refuses a lone reading 0.26 to 0.44 LSB off on most codes. On codes 8, 127, 128 and 247 the source and memory terms absorb more of it, and a lone reading needs about 0.72, 0.52, 0.56 and 0.52 LSB to be refused (Design notes, sections 28 and 32). A smaller error passes and can move a weight by up to three quarters of its size.

Before commit 2d89bf6 the bench held a window of code 0 ahead of every test code, 37 windows in all, and the fit had no memory terms. Over the same five mismatch samples a corner, the two benches' recovered weights differ by at most 0.022 LSB, and the fitted m is biased low at ss_cold (396 to 471 ppm against 473 to 559 ppm read directly) because the two terms also take up part of the fit's own model error (Design notes, section 32).

The same run also measures each bit's own conductance as a reference. In each single-bit window the current through each integrator's input resistor, which carries the set bit's current alone, is divided by the voltage between the DAC's input and virtual-ground ports, and the two halves are averaged. The leg current would not serve, because it also carries the clear strings' current into vd. Two figures are then judged in every corner and mismatch sample.

| Figure | Definition | Limit |
|---|---|---|
| weight_error_lsb | Largest difference between a recovered weight and its binary value, 2^i | at most 0.75 LSB |
| recovery_error_lsb | Largest difference between a recovered weight and the normalised reference conductance of its bit | at most 0.1 LSB |

The plot below shows the difference between each recovered weight and its binary value for every corner and sample of the weights runs of the clean-clone CI run of commit 38e6594 (`signoff run signoff/channel.toml`, five samples a corner, extracted steered fa_dac, other blocks as schematics), drawn by tools/fa_plot_weights.py from that run's folder. The plot names its run in its footnote.

![Bit weights against binary](fa_weights.png)

### 2.6 Steered strings

Bits 0 to 3 are series strings of 16, 8, 4 and 2 units, each switched into the virtual ground by one transmission gate at its end. Each string also has a steer gate of the same size, from its s node to a node vd that joins the strings of both halves, driven by the bit's own lines in opposite phase (its nfet by gb, its pfet by g). A set string conducts into the virtual ground and a clear string into vd. The steer gate shares its s diffusion with the string gate, so the s node grows by little more than the steer gate's overlap (2.65 fF on average against 2.51 fF before, section 5). Both halves carry the same code, so the differential currents into vd cancel and vd sits at the input common mode. vd floats only at codes whose four lower bits are all set (code 255 in two slots of a window, and the test codes 239, 223, 191 and 127), and then it carries common mode alone. The unit branches of bits 4 to 7 keep their single gates.

A clear string held at vd carries no charge from the input into the integrator when its bit turns on, which a floating string did (Design notes, section 25). The cost is a load on the source that depends on the code, (15 - n)/16 of a unit's conductance a leg for a code whose lower four bits read n, from none at code 255 to 13/16 of a unit at code 18. Each tap therefore carries its own divider, and the table is mapped through it code by code, as are the model and the weight fit. The clear strings raise the noise estimate from 97.5 to 98.0 uV at tt and from 104.5 to 104.9 uV at ss_cold, about 1 % of noise power, and leave the analog power at 2.47 mW. The offset at 3 sigma fell from 4.8 to 4.0 mV at tt and from 4.3 to 3.9 mV at ss_cold, likely because the strings' turn-on charge, which differed between the halves with mismatch, no longer reaches the virtual grounds, a cause that was not run on its own (CI runs of commits 53a8ad1 and 6ed3c25).

This is a departure in detail from the DAC that the specification describes. The units, the binary weights, the parallel upper bits and the series strings of the lower bits, each switched into the virtual ground by a transmission gate scaled to its bit, all stay. A clear string conducts into vd in place of floating, the DAC gains a node that joins its two halves, and the source sees a load that depends on the code. Every binding row is met on the steered DAC (section 3).

### 2.7 What a window leaves in the next

Two terms carry part of one window's sample into the next, in normal operation as in the weights bench.

- Reset leaves a share m of the previous sample on C_f. The reset slot lasts 12.5 ns, of which the reset gate conducts for about 11 ns at ss_cold, and its on-resistance of about 70 ohm on C_f gives a time constant near 1.5 ns there, so about 5e-4 of the C_f voltage remains. At tt and ff_hot the gate is stronger, and nothing measurable remains.
- Track turns on while the code of slot 14 still conducts, because the codes are retimed half a slot after the phases. The 1 pF loads, which still hold the previous sample, pull the integrator outputs and the virtual grounds, and the DAC integrates that error for the rest of the slot. A sample therefore moves by k times the previous sample times its own value, both in units of full scale, a product of two samples.

| Term | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|
| m, read as the zero-code window after code 255 over the full-scale reading, 5 mismatch samples | below 1 ppm | 473 to 559 ppm | below 3 ppm | weights bench of commit 27b3ce4, `signoff sim signoff/channel.toml weights --samples 5`, outside CI, extracted fa_dac |
| m, no mismatch, every test code after a window of code 255 | 1 ppm | 532 ppm | -7 ppm | scratch copy of the weights bench on the circuits of commit 74446b4, `signoff sim`, outside CI, extracted fa_dac (Design notes, section 32) |
| k, the same run | 2.29e-3 | 2.72e-3 | 2.39e-3 | as above |

Both terms are in every bench of the channel and every row's figure carries them. With a full-scale previous sample, m moves a sample by at most 5.6e-4 of full scale, a first-order recursive term of the window's response about 65 dB down, and k moves a full-scale sample by up to about 0.27 % when the previous sample is also at full scale, a product of consecutive samples that the linearity and tones benches include with every other term of the circuit; its share of their figures was not run apart. The design review's first estimate of what reset leaves at ss_cold, about 0.9 %, was high by about seventeen times.

## 3. Electrical characteristics

The corners are tt (1.80 V, 27 C, typical passives), ss_cold (ss devices, 1.62 V, -20 C, high resistance and capacitance) and ff_hot (ff devices, 1.98 V, 85 C, low resistance and capacitance), with vddd equal to vdda. fa_dac is simulated as its extracted layout (capacitance only) in every bench that holds it, and the integrators, sample-and-hold, reference and drivers as schematics with junction areas and estimated wire loads. Rows with mismatch use fixed seeds, five samples a corner (twenty for the offset).

<!-- characteristics: begin -->
The table below was written by tools/fa_characteristics.py from the clean-clone CI run of commit 38e6594 (`signoff run signoff/channel.toml`). Each cell is the worst figure of its row at that corner, over the mismatch samples where the row has them (a statistic where the row names one). A dash marks a corner at which the row is not judged.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| In-band 312.5 kHz tone separated from 15 to 40 MHz tones, typical corner | at least 40 dB | 52.57 | - | - | transistors |
| In-band 312.5 kHz tone separated from 15 to 40 MHz tones, every corner | at least 40 dB | 52.57 | 51.07 | 53.64 | transistors |
| Rejection of 15 to 40 MHz tones against 312.5 kHz, extracted DAC with mismatch | at least 40 dB | 52.12 | 50.17 | 53.09 | transistors, mismatch |
| Droop at 937.5 kHz against 312.5 kHz | at most 1 dB | 0.1264 | 0.1295 | 0.1266 | transistors |
| Untrimmed differential output offset at 3 sigma | -12 to 12 mV | -4.001 | -3.873 | - | transistors, mismatch |
| Worst recovered bit weight against binary, 255 LSB sum, extracted DAC with mismatch | at most 0.75 LSB | 0.2804 | 0.3203 | 0.2698 | transistors, mismatch |
| Recovered bit weights against the DAC's own conductances, same run | at most 0.1 LSB | 0.0458 | 0.0698 | 0.0553 | transistors, mismatch |
| HD3 at 0.6 Vpp differential output and 312.5 kHz | at most -45 dBc | -81.27 | -75.31 | -69.77 | transistors |
| Analog supply power | at most 3.6 mW | 2.471 | - | - | transistors |
| Passband gain at 312.5 kHz | -0.2 to 0.2 dB | -0.094 | - | - | transistors |
| Least phase margin of the integrator and reference loops | at least 60 deg | 79.23 | 79.53 | 79.28 | transistors |
| Supply ramp end to settled reference and output samples | at most 1000 ns | 261.4 | 261.4 | 261.3 | transistors |
| Input noise 0.1 to 2.5 MHz, estimated from .noise and sampled kT/C (stretch) | at most 150 uV | 97.95 | 104.9 | 93.52 | transistors, .noise estimate |
| Virtual-ground impedance, which the coefficient table corrects for | 200 to 600 ohm | 300.8 | 408.2 | 261.7 | integrator schematic |
| Inverter bias over the peak DAC leg current at 0.6 Vpp output, both from one channel run | at least 5 | 16.14 | 5.237 | 31.89 | transistors |
| Turn-off error of the track gate, held over tracked differential value | -1 to 1 % | 0.03446 | 0.07044 | 0.4063 | transistors |
| Turn-off error of the track gate with mismatch | -1 to 1 % | 0.04118 | 0.086 | 0.4383 | transistors, mismatch |
| Common-mode step of the held outputs at track-off | -3 to 3 mV | 0.08985 | 0.1233 | 1.578 | transistors |
| Track gate off to reset gate on | at least 200 ps | 837.5 | 1148 | 673.4 | drivers schematic |
| Reset gate off to the first DAC bit on | at least 100 ps | 5911 | 5815 | 5904 | drivers schematic |
| Spread of the DAC bit edges at one slot boundary | at most 20 ps | 7.775 | 11.98 | 14.12 | drivers schematic, extracted fa_dac load |
| Code flip-flops' masters closed to the next change of their D inputs | at least 100 ps | 203.7 | 194.4 | 207.6 | drivers schematic, co-simulated sequencer |
| Model rejection at 20.625 MHz against the transistor result | at most 3 dB | 1.894 | 1.795 | 1.321 | model against transistors |
| Model rejection from 15 to 40 MHz (stretch) | at least 46 dB | 53.51 | 52.49 | 53.14 | model |
| Model passband gain at 312.5 kHz, from the block simulations' C_f and DAC | -0.2 to 0.2 dB | -0.1088 | - | - | model |
| Sequencer outputs unknown after reset in Icarus | at most 0 | 0 | - | - | RTL in Icarus |
| Self-checking sequencer bench around the model, failed checks | at most 0 | 0 | - | - | RTL and model in Icarus |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 7.66 | - | - | routed sequencer, OpenSTA |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.0945 | - | - | routed sequencer, OpenSTA |
| Detailed-route and antenna violations of the routed sequencer | at most 0 | 0 | - | - | routed sequencer |
<!-- characteristics: end -->

The plot below shows the output offset of each of the twenty mismatch samples at tt and ss_cold, from the offset runs of the CI run above.

![Output offset of the mismatch samples](fa_offset.png)

The passband gain follows the product of the poly resistance and the MIM capacitance, so only its typical value is held to 0 dB. The same CI run gives the gain at 312.5 kHz at each corner below, from the tones bench without mismatch and from the model bench.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Passband gain, transistors | -0.09 dB | -1.88 dB | +1.69 dB |
| Passband gain, model | -0.11 dB | -1.88 dB | +1.60 dB |
| Droop at 937.5 kHz, model | 0.126 dB | 0.126 dB | 0.126 dB |

The noise row is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the noise bench combines .noise at held codes with the sampled kT/C terms.

The short block figures also run at the crossings of supply, temperature, process and passives (configuration signoff/crossings.toml), and every row holds there. Thirteen crossings are run there, and the fourteenth, ss devices at -20 C, 1.62 V and high passives, is the ss_cold corner above. One channel run a crossing (bench crossing) gives the start-up, bias, sample-and-hold, offset and driver figures, each measured as in its own bench, and `make crossing-check` shows that each equals its own bench's at a slow cold and a fast hot crossing (Design notes, section 33). The least rejection at a crossing is 46.5 dB at the 15 MHz band edge, with ss devices at -20 C, 1.62 V and low passives (45.8 dB before the strings were steered), Z_vg stays within 219 to 423 ohm, the bit skew within 17.5 ps and the code flip-flops' hold margin at or above 179.1 ps (the same CI run of commit 38e6594, `signoff run signoff/crossings.toml`, SIGNOFF PASS).

## 4. Model and sweep

The real-number model (model/fa_channel_model.sv) solves both legs together. Each leg's input x is divided by the source resistance and the clear strings, which load it to vd at the two legs' common mode, and each half integrates its set bits' current into the virtual ground, (v_x - v_vg) / (Z_vg + 1/G_set(code)) for the unit bits, onto C_f, with the virtual ground following the output by the inverter's gain. Each string of bits 0 to 3 is an RC ladder (three nodes for bit 0, one for bits 1 to 3) whose far end sits at the virtual ground while its bit is set and at vd while it is clear, so a string's current lags as the transistors' does. The model adds the switched charge of the unit bits at their edges, the charge through the DAC's input-to-virtual-ground capacitance, the trip point of each half and the track gate's turn-off step. The steered strings carry no switched charge of their own, which their block deck reads at 1.6 fF or less. Every parameter comes from block decks that the model bench runs at the corner being judged, with fa_dac as its extracted layout: the DAC at DC and in transient (unit conductance, each bit's switch resistance and clear-string conductance, switched charge, feedthrough), the DAC's strings in AC at 20.625 MHz (each string's capacitance, fitted to the measured phase), the integrator and the track gate. The same bench runs the whole channel on transistors with a 312.5 kHz and a 20.625 MHz tone and compares the two rejections.

<!-- sweep table: begin -->
The tables were written by tools/fa_sweep.py from make sweep: transistor sweep on commit 4584474 and model bench on commit 5bebb2d. Rejection is in dB against the 312.5 kHz tone. The model columns come from the model bench at each corner, and the transistor columns from the transistor sweep (bench sweep, ten runs of the tones bench's records a corner, whole channel, extracted fa_dac, no mismatch), which holds every grid tone. Where a tone lies in two records, the worse figure is given. A figure under the 40 dB limit is marked as a miss.

| MHz | tt model | ss_cold model | ff_hot model | tt transistors | ss_cold transistors | ff_hot transistors |
|---|---|---|---|---|---|---|
| 15.0000 | 60.4 | 54.8 | 59.8 | 56.5 | 52.0 | 56.1 |
| 15.3125 | 58.5 | 53.8 | 58.0 | 55.6 | 51.9 | 55.5 |
| 15.6250 | 58.1 | 53.7 | 57.9 | 55.6 | 51.6 | 55.8 |
| 15.9375 | 58.6 | 54.3 | 58.8 | 56.7 | 53.2 | 57.1 |
| 16.2500 | 59.3 | 55.4 | 60.0 | 58.1 | 54.1 | 59.1 |
| 16.5625 | 59.7 | 56.7 | 60.7 | 59.4 | 55.9 | 60.9 |
| 16.8750 | 59.1 | 58.0 | 59.9 | 59.5 | 57.3 | 61.2 |
| 17.1875 | 57.9 | 58.6 | 58.2 | 58.3 | 57.7 | 59.1 |
| 17.5000 | 56.5 | 58.3 | 56.5 | 56.7 | 57.7 | 57.4 |
| 17.8125 | 55.3 | 57.4 | 55.1 | 55.2 | 56.6 | 55.6 |
| 18.1250 | 54.4 | 56.5 | 54.2 | 54.1 | 55.5 | 54.4 |
| 18.4375 | 53.9 | 55.7 | 53.5 | 53.3 | 54.6 | 53.6 |
| 18.7500 | 53.6 | 55.2 | 53.2 | 52.8 | 54.1 | 53.0 |
| 19.0625 | 53.5 | 55.0 | 53.1 | 52.7 | 53.6 | 52.9 |
| 19.3750 | 53.7 | 55.0 | 53.3 | 52.8 | 53.8 | 53.0 |
| 19.6875 | 54.1 | 55.2 | 53.7 | 52.8 | 54.1 | 53.0 |
| 20.0000 | 54.6 | 55.5 | 54.3 | 53.3 | 54.2 | 53.5 |
| 20.3125 | 55.3 | 56.0 | 55.2 | 53.8 | 54.4 | 54.1 |
| 20.6250 | 56.2 | 56.6 | 56.1 | 54.3 | 54.7 | 54.9 |
| 20.9375 | 57.1 | 57.3 | 57.3 | 54.9 | 54.9 | 55.6 |
| 21.2500 | 58.0 | 57.8 | 58.6 | 55.5 | 55.4 | 56.4 |
| 21.5625 | 58.8 | 58.2 | 59.8 | 55.9 | 55.5 | 56.9 |
| 21.8750 | 59.4 | 58.5 | 61.0 | 56.3 | 55.6 | 57.7 |
| 22.1875 | 59.7 | 58.5 | 61.8 | 56.4 | 55.3 | 57.8 |
| 22.5000 | 59.7 | 58.3 | 62.2 | 56.4 | 55.2 | 58.2 |
| 22.8125 | 59.5 | 58.1 | 62.3 | 56.2 | 54.9 | 58.0 |
| 23.1250 | 59.3 | 57.7 | 62.0 | 55.8 | 54.3 | 57.6 |
| 23.4375 | 58.9 | 57.3 | 61.6 | 55.6 | 54.0 | 57.4 |
| 23.7500 | 58.6 | 56.9 | 61.2 | 55.1 | 53.4 | 56.8 |
| 24.0625 | 58.2 | 56.4 | 60.7 | 54.7 | 53.0 | 56.6 |
| 24.3750 | 57.8 | 55.9 | 60.2 | 54.3 | 52.6 | 56.1 |
| 24.6875 | 57.4 | 55.5 | 59.6 | 54.0 | 52.4 | 55.6 |
| 25.0000 | 56.9 | 55.0 | 59.0 | 53.5 | 52.0 | 55.2 |
| 25.3125 | 56.4 | 54.5 | 58.3 | 53.2 | 51.9 | 54.7 |
| 25.6250 | 55.9 | 54.1 | 57.7 | 53.0 | 51.4 | 54.3 |
| 25.9375 | 55.5 | 53.6 | 57.0 | 52.8 | 51.1 | 54.2 |
| 26.2500 | 55.1 | 53.3 | 56.5 | 52.7 | 51.2 | 53.9 |
| 26.5625 | 54.7 | 53.0 | 56.0 | 52.5 | 51.1 | 53.7 |
| 26.8750 | 54.4 | 52.7 | 55.6 | 52.6 | 51.4 | 53.6 |
| 27.1875 | 54.2 | 52.6 | 55.3 | 52.6 | 51.4 | 53.6 |
| 27.5000 | 54.1 | 52.5 | 55.1 | 52.8 | 51.8 | 53.7 |
| 27.8125 | 54.1 | 52.5 | 55.1 | 53.1 | 52.4 | 53.8 |
| 28.1250 | 54.2 | 52.6 | 55.1 | 53.5 | 52.6 | 54.1 |
| 28.4375 | 54.4 | 52.8 | 55.3 | 54.0 | 53.4 | 54.5 |
| 28.7500 | 54.8 | 53.1 | 55.6 | 54.6 | 53.9 | 55.1 |
| 29.0625 | 55.2 | 53.6 | 56.0 | 55.3 | 54.9 | 55.6 |
| 29.3750 | 55.8 | 54.1 | 56.5 | 56.2 | 55.6 | 56.4 |
| 29.6875 | 56.6 | 54.8 | 57.2 | 57.3 | 57.3 | 57.5 |
| 30.0000 | 57.5 | 55.6 | 58.1 | 58.7 | 58.5 | 58.7 |
| 30.3125 | 58.6 | 56.5 | 59.1 | 60.2 | 60.4 | 60.1 |
| 30.6250 | 60.0 | 57.6 | 60.3 | 61.7 | 61.2 | 61.7 |
| 30.9375 | 61.6 | 58.9 | 61.8 | 64.0 | 65.3 | 63.6 |
| 31.2500 | 63.6 | 60.3 | 63.3 | 66.2 | 66.5 | 65.9 |
| 31.5625 | 66.0 | 62.0 | 65.1 | 70.0 | 69.9 | 69.8 |
| 31.8750 | 68.8 | 63.8 | 66.8 | 72.8 | 70.3 | 74.6 |
| 32.1875 | 71.3 | 65.5 | 68.1 | 73.2 | 67.8 | 78.5 |
| 32.5000 | 71.7 | 66.8 | 68.5 | 70.7 | 67.8 | 74.9 |
| 32.8125 | 69.7 | 67.0 | 68.0 | 67.7 | 65.4 | 71.4 |
| 33.1250 | 67.5 | 66.2 | 67.0 | 66.2 | 64.1 | 68.5 |
| 33.4375 | 65.6 | 65.0 | 66.0 | 64.3 | 62.7 | 66.7 |
| 33.7500 | 64.1 | 63.7 | 65.0 | 63.3 | 62.5 | 64.5 |
| 34.0625 | 62.9 | 62.5 | 64.2 | 62.5 | 61.3 | 64.2 |
| 34.3750 | 61.9 | 61.4 | 63.6 | 61.7 | 60.9 | 63.2 |
| 34.6875 | 61.1 | 60.5 | 63.0 | 60.9 | 60.3 | 62.4 |
| 35.0000 | 60.5 | 59.7 | 62.6 | 60.7 | 59.8 | 62.0 |
| 35.3125 | 59.9 | 59.0 | 62.2 | 59.8 | 58.9 | 61.1 |
| 35.6250 | 59.5 | 58.5 | 61.9 | 59.3 | 58.3 | 60.4 |
| 35.9375 | 59.1 | 58.0 | 61.6 | 58.8 | 58.1 | 60.4 |
| 36.2500 | 58.8 | 57.6 | 61.3 | 58.5 | 57.3 | 60.0 |
| 36.5625 | 58.5 | 57.3 | 61.1 | 57.9 | 57.0 | 59.3 |
| 36.8750 | 58.4 | 57.1 | 60.9 | 57.7 | 56.5 | 59.2 |
| 37.1875 | 58.3 | 57.0 | 60.8 | 57.3 | 56.2 | 58.8 |
| 37.5000 | 58.3 | 57.0 | 60.7 | 57.1 | 55.9 | 58.6 |
| 37.8125 | 58.4 | 57.1 | 60.7 | 56.7 | 55.5 | 58.4 |
| 38.1250 | 58.5 | 57.3 | 60.8 | 56.6 | 55.1 | 58.3 |
| 38.4375 | 58.8 | 57.6 | 60.9 | 56.4 | 54.8 | 58.1 |
| 38.7500 | 59.2 | 58.0 | 61.2 | 56.3 | 54.7 | 58.0 |
| 39.0625 | 59.6 | 58.6 | 61.5 | 56.2 | 54.4 | 58.0 |
| 39.3750 | 60.2 | 59.3 | 61.9 | 56.2 | 54.5 | 58.0 |
| 39.6875 | 60.8 | 60.2 | 62.4 | 56.3 | 54.5 | 58.2 |
| 40.0000 | 61.4 | 61.1 | 62.9 | 56.3 | 54.8 | 58.3 |

The least figure in each 5 MHz band of the same runs is given below, model against transistors, with the frequency in MHz and the model's error (model less transistors).

| Corner | Band MHz | Model least | At | Transistors least | At | Error dB |
|---|---|---|---|---|---|---|
| tt | 15 to 20 | 53.5 | 19.0625 | 52.7 | 19.0625 | +0.8 |
| tt | 20 to 25 | 54.6 | 20.0000 | 53.3 | 20.0000 | +1.3 |
| tt | 25 to 30 | 54.1 | 27.8125 | 52.5 | 26.5625 | +1.6 |
| tt | 30 to 35 | 57.5 | 30.0000 | 58.7 | 30.0000 | -1.1 |
| tt | 35 to 40 | 58.3 | 37.5000 | 56.2 | 39.3750 | +2.1 |
| ss_cold | 15 to 20 | 53.7 | 15.6250 | 51.6 | 15.6250 | +2.1 |
| ss_cold | 20 to 25 | 55.5 | 24.6875 | 52.4 | 24.6875 | +3.1 |
| ss_cold | 25 to 30 | 52.5 | 27.5000 | 51.1 | 26.5625 | +1.4 |
| ss_cold | 30 to 35 | 55.6 | 30.0000 | 58.5 | 30.0000 | -3.0 |
| ss_cold | 35 to 40 | 57.0 | 37.5000 | 54.4 | 39.0625 | +2.6 |
| ff_hot | 15 to 20 | 53.1 | 19.0625 | 52.9 | 19.0625 | +0.2 |
| ff_hot | 20 to 25 | 54.3 | 20.0000 | 53.5 | 20.0000 | +0.8 |
| ff_hot | 25 to 30 | 55.1 | 27.8125 | 53.6 | 27.1875 | +1.5 |
| ff_hot | 30 to 35 | 58.1 | 30.0000 | 58.7 | 30.0000 | -0.6 |
| ff_hot | 35 to 40 | 60.7 | 37.5000 | 58.0 | 39.3750 | +2.7 |

The least figures over all 81 tones and the passband gain of the same runs are these.

| Corner | Model least | At MHz | Transistors least | At MHz | Error dB | Model gain dB | Transistor gain dB | Repeat spread dB |
|---|---|---|---|---|---|---|---|---|
| tt | 53.5 | 19.0625 | 52.5 | 26.5625 | +1.0 | -0.11 | -0.09 | 0.80 |
| ss_cold | 52.5 | 27.5000 | 51.1 | 26.5625 | +1.4 | -1.88 | -1.88 | 1.48 |
| ff_hot | 53.1 | 19.0625 | 52.9 | 19.0625 | +0.2 | 1.60 | 1.69 | 0.86 |
<!-- sweep table: end -->

The plot below shows the same runs, each model as a line and each transistor tone as a point.

![Model response with the transistor sweep](model_response.png)

In the runs of the tables above, on the steered DAC, the model's least rejection is 1.0, 1.4 and 0.2 dB above the transistors' at tt, ss_cold and ff_hot, and its least in a 5 MHz band lies within 3.1 dB of theirs, against 3.3 to 6.4 dB and 8.4 dB before the strings were steered. Its rejection at 20.625 MHz lies 1.89, 1.80 and 1.32 dB above the transistor record's, within the specification's 3 dB with at least 1.1 dB to spare. Most of what the drawn DAC lost against the model came from the floating strings, whose charge depended on the input over the ns before their edges (Design notes, sections 22 and 25). What is left is the strings' distributed RC, which the ladders follow at 20.625 MHz, and a residual of about -64 dB of the wanted tone that the model does not hold, largest at ss_cold between 20 and 25 MHz (Design notes, section 29). The transistors are worst between 25.6 and 27.2 MHz at tt and ss_cold and near 19 MHz at ff_hot, and record C of the tones bench takes its six tones at 25.625 to 27.1875 MHz, where the sweep's least figure over the three corners lies.

## 5. Layout

fa_dac is drawn by layout/fa_dac.py as one row of 94 res_high_po units (90 live, a ring of dummies around them), mirrored about the centre, with the unit gates of bits 4 to 7 in a row above and the string gates with their steer gates in a row below. Each steer gate lies on its string gate's s diffusion, and two vd lines run over the bottom gate row, joined at the outermost steer gates. It measures 84.76 um by 83.02 um, as before the steer gates, and its own configuration (signoff/fa_dac.toml) gives zero DRC errors in KLayout and Magic and an LVS match of 182 devices in the CI run of section 3. doc/fa_dac_layout.md gives the floor plan, the wiring and the extraction before and after the steer gates. The picture below is drawn from the GDS by `make plots`.

![fa_dac layout](fa_dac_layout.png)

## 6. Sequencer

The sequencer (rtl/fa_sequencer.sv with its generated table package) is checked in Icarus by two testbenches, both run by the bench "sequencer". The reset test drives unknown inputs, resets with and without a clock and counts unknown outputs. The self-checking testbench (tb/fa_sequencer_tb.sv) puts the sequencer around the model with the typical-corner parameters of tests/cases/model_parameters_tt.txt and checks the following:

- the table in slot order, on the sequencer's outputs and on the codes that the model's retiming hands to the DAC
- reset in slot 0 and track in slot 15, with frame retimed as fa_drivers retimes it, high exactly in slot 0 and never with track
- the test pin holding a tester-driven code for exactly one window, then the table, and no effect of test_en outside the end of slot 15
- held samples of DC inputs and of a 312.5 kHz tone against the window's FIR sum of the table, within 3 % of the input level (finite gain costs about 2 % at tt)
- release from reset in the middle of a window, and no unknown output after reset

The sequencer also goes through the stock OpenROAD flow on sky130hd (tools/fa_flow.sh, flow/) at an 80 MHz clock, with slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a derate of 5 % on cell and net delays, and the flow's own make lvs left out. The script also proves the routed netlist equal to the RTL for 40 clocks from reset in Yosys. In the CI run of commit 38e6594 the flow took 154 s on two cores, and the routed sequencer gave the figures below.

| Figure | Value | Corner |
|---|---|---|
| Worst setup slack, 5 % derate | 7.66 ns | slow |
| Worst hold slack, 5 % derate | 0.09 ns | fast |
| Detailed-route DRC and antenna violations | 0 | |
| Clock to output, least and greatest over reset, track, frame and the codes | 1.527 to 2.140 ns | slow |
| Clock to output, least and greatest | 0.532 to 0.695 ns | fast |

The code flip-flops of fa_drivers capture the sequencer's codes on the same rising clk edge after which the sequencer changes them, so the old code must stay at their D inputs until their masters have closed. The drivers bench measures that hold margin (row drivers_code_hold, at least 100 ps) from the later of clk's rise and clkn's fall at half supply to the first crossing of a D input after it, at three code edges where all eight D inputs change, and the crossing bench measures it in the same way at every crossing. The co-simulated sequencer changes its codes a fixed 0.21 ns after clk crosses half supply (10 ps in its input bridge and 200 ps in d_cosim, the same at every corner), and the margin is 203.7 ps at tt, 194.4 ps at ss_cold, 207.6 ps at ff_hot and 179.1 to 218.1 ps over the thirteen crossings, least with fs devices at 85 C and 1.62 V (the CI run of commit 38e6594). The routed sequencer's clock to output, in the flow's timing above, is at least 1.527 ns at the slow corner and 0.532 ns at the fast one, so the real sequencer changes its codes at least 0.32 ns later than the co-simulated one, and the margin in silicon is larger by as much, less any delay that clock wiring between the two blocks adds to the drivers' clock alone. The flow's corners are the Liberty corners of sky130_fd_sc_hd (ss at 100 C and 1.60 V, ff at -40 C and 1.95 V), not the channel's, and the co-simulated figure is the one that the row judges. A clock receiver, if one is ever added, sits in fa_channel ahead of both the sequencer and fa_drivers, because one inside fa_drivers would delay the flip-flops' clock alone and take this margin.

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
| dac_steer_nfet_on_g | Bit 3's steer nfet driven by g3 in place of gb3, in schematic and layout alike, so that the string also conducts into vd while set | dac_bit_weights of fa_dac |

The CI run of commit 38e6594 (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 29 min 6 s and held 11,429 s of simulation, against 30 min 21 s and 11,589 s for commit 27b3ce4 on the same machine, before the weights bench lost its clearing windows and the crossings their five short benches. The table below splits the run by stage. README section 7 gives it bench by bench, with the earlier runs and the 2-core run.

| Stage | Time |
|---|---|
| Build from source, the project's tests, the pending list and the times | about 49 s |
| Channel rows, with the model bench (three corners, about 197 s a corner) and the flow (154 s) | 1147 s |
| Five planted faults of the channel | 173 s |
| Crossings | 334 s |
| fa_dac sign-off, with its two planted faults | 43 s |

A second run after the change, of commit 5051786 with the same circuits and benches, took 36 min 7 s and held 13,939 s, every bench slower and every figure the same. Both are within the 15,000 s ceiling of the run-time budget and over its 9,500 s target for this stage of the design (FA Baseband Channel Architecture, Section 6), and the item stays on the pending list (section 8). Limited to two cores (`taskset -c 0,1`), the same run of commit cf65ace, with the same circuits and benches, took 82 min 24 s and summed to 9,566 s, within CI's 120 minutes.

## 8. Open items

Every binding row, stretch row and planted fault of the specification is built and met in the run of section 3. Four figures that the design review or the CI time budget set stay open on the pending list, which CI prints after every run.

| Item | Best figure | Target | Reason |
|---|---|---|---|
| Model against the transistor sweep, least over 81 tones | 0.97, 1.41 and 0.19 dB optimistic at tt, ss_cold and ff_hot | within 1 dB | The model holds the strings' distributed RC at 20.625 MHz, but not a residual of about -64 dB of the wanted tone that is largest at ss_cold (Design notes, section 29) |
| Model against the transistor sweep, least in each 5 MHz band | within 3.1 dB (+3.1 dB at ss_cold from 20 to 25 MHz, -3.0 dB from 30 to 35 MHz) | within 2 dB | As above |
| A lone weight reading 0.5 LSB off on code 8, 127, 128 or 247 | refused from about 0.72, 0.52, 0.56 and 0.52 LSB | refused from 0.5 LSB, as on the other codes | The clear strings' source term and the two memory terms in the weight fit absorb more of such a reading (Design notes, sections 28 and 32) |
| Simulation of a whole CI run, 8-core sum | 11,429 and 13,939 s in the runs of commits 38e6594 and 5051786, the same circuits and benches (11,589 s for commit 27b3ce4 on the same machine); 82 min 24 s on two cores | 9,500 s | The benches of the locked rows hold about 8,000 to 8,700 s; a run's time points are set by the clock's breakpoints and the drivers' edges, a smooth clock lets the drivers' flip-flops race, and a leaner driver missed the bit-skew row (README, section 7; Design notes, sections 30 to 33) |

The model's agreement row at 20.625 MHz holds with at least 1.1 dB to spare. The integrators, sample-and-hold, reference and drivers are not drawn, so their figures come from schematics with estimated wire loads.
