# fa_dac layout

## 1. Array

Both DAC halves are drawn as one row of 94 res_high_po units at a pitch of 0.83 um, 90 live units between two dummy units at each end. Each unit is 0.35 um wide with a 49 um body and a 2.08 um contact head at each end, as the kit's generator draws sky130_fd_pr__res_high_po_0p35. Every head of the row lies on the same two lines.

The live units are enclosed by a ring of dummies of the same device. The end dummies close it at the sides, and a lying dummy strip closes it above and below the row. Each strip is 0.35 um wide and 81.70 um long. Its 77.54 um body spans all 94 columns, and its heads lie beyond the end dummies. The strips stand 0.48 um off the unit heads, the same space as between two units, so every live unit sees the same poly at the same space on all four sides.

A p+ substrate tap ring (vss) encloses the whole block. Every dummy is tied to it on li at both heads, and the array's p+ implant runs into the ring's.

The left half of the row (columns 0 to 44) is mirrored onto the right half (columns 45 to 89) with the same DAC half in each mirrored pair. The centroid of every bit of either half is therefore at the array's centre, and a linear gradient in any direction moves no bit, with one exception. Bit 4 has a single unit in each half, so its p unit (column 44) and its n unit (column 45) each sit half a pitch (0.415 um) from the centre.

The parallel units of bits 4 to 7 have their gates in a row above the array, and the strings in a row below it. Each row needs its gates at least two columns apart, but a unit switched from above may stand next to one switched from below. Bit 0 therefore fills the 16 columns on either side of the centre pair without a gap, its p units inside its n units, and each string crosses the centre once between its two innermost units. Further out, the parallel units take every other column, and the strings of bits 1 to 3 fill the columns between them.

## 2. Floor plan

The row below is printed by `layout/fa_dac.py --plan`, which also lists every column's x position and the nets on its heads. Dummies are marked d. A column whose unit drives a gate is marked t for the top row and b for the bottom row. The dummy strips above and below the row are not shown.

```
bit   dd171716171716151727262527373600000000000000004400000000000000006373725262727151617171617171dd
half  ddpppnpppnnpnnnpnnnpnppnppnnpnnnnnnnnnpppppppppnppppppppnnnnnnnnnpnnppnppnpnnnpnnnpnnpppnpppdd
gate    bt.t.t.t.t.t.t.t.t.tbt.t.tbt........b.......tt...............bt.tbt.t.t.tbt.t.t.tbt.t.t.t.
```

The block measures 84.76 um by 83.02 um (7037 um2) over its tap ring, as it did before the steer gates, which fit within the bottom gate row (section 3).

## 3. Gates and wiring

The 38 transmission gates stand in two rows, 30 unit gates of bits 4 to 7 above the array and the 8 string gates below it, each directly under or over the column of the unit that it switches, so that no s line needs a jog. Each string gate has a steer gate beside it (below). The top row is drawn as the bottom row is and mirrored onto the top heads. Gates of the left half extend to the left and those of the right half to the right. In each row, an nfet row lies next to the array and a pfet row in an n-well beyond it, with a p+ tap strip and an n+ tap strip between them. Both device rows carry the lvtn marker of the low-Vt devices.

The wiring keeps capacitance off the switched nodes (every s node and every string link), because each of them dumps its charge into the integrator when its gate turns on. Each s line runs straight on met1 from the head of its unit to the source of its nfet and on to the source of its pfet. The drains reach the virtual-ground lines on li with one via each, and those lines run on met2 over both device rows, so that no drain line runs beside an s line.

Each string gate has a steer gate of the same sizes beside it, which joins the string's s node to vd while the bit is clear. The steer nfet lies on the string nfet's diffusion and the steer pfet on the string pfet's, on the far side of the s contact (towards the centre of the block), so the two share the s diffusion and its contact, and the s node gains little more than the steer gate's overlap and the coupling of its poly. The steer nfet's gate is on the bit's gb line and the steer pfet's on its g line, in opposite phase to the string gate, so no gate line is added. Each steer gate's poly runs to a contact on the near side of its row (above the nfets, below the pfets), and from there a met1 line beyond the steer drains crosses both device rows to its line: gb below the pfet row, g above the nfet row. The steer drains reach vd on li with one via each, as the string drains reach the virtual-ground lines. The bottom gate row has a vd line under the two virtual-ground lines of each device row, and its pfet row takes those two in the opposite order (vgn, vgp), so that vd runs beside vgn over the nfets and beside vgp over the pfets and couples to both alike. The two vd lines span the steer gates and are joined on met1 just beyond the gate lines of the outermost ones (bit 1 p and bit 1 n). The steer gates of the two halves are drawn alike and mirrored about the centre, as their string gates are. They fit within the row: the outer met1 line of the bit 3 n steer gate keeps the minimum met1 space (0.14 um) from the pfet drain via of the bit 0 n gate four columns further in, so no gate moves and the block keeps its size.

String links take the shortest path that the plan allows. Units in neighbouring columns, which covers every link of bit 0, are joined on li across the gap between their heads. Units two columns apart are joined on an li lane 0.17 um beyond the head ends, which passes the head between them, and the lanes at one end of the row never overlap. The crossings and the x lines are met2 runs, placed longest first on the first free level. A run keeps the levels on either side clear where it would overlap a run there by more than 10 um. The levels are used as follows, nearest to the array first.

| Place | Lines |
|---|---|
| Over the bottom heads | xn, crossing of bit 0 p, xp |
| Below the bottom heads, crossed by the 8 string s lines | crossings of bits 1 p, 1 n, 2 n, 2 p and 0 n |
| Above the bottom nfet row | g3 to g0 |
| Over the bottom nfet row | vgp, vgn, vd |
| Over the bottom pfet row, the last just below it | vgn, vgp, vd |
| Over each top nfet and pfet row | vgp, vgn |
| Between the device rows of each gate row | vss, vdda |
| Below the bottom pfet row | gb3 to gb0 |
| Over the top heads | crossings of bit 3 p and n |
| Below the top nfet row | g7 to g4 |
| Above the top pfet row | gb7 to gb4 |

Every parallel unit and the first unit of every string take x at the bottom, so the x lines need no stubs and run over the bottom heads. The virtual-ground and vdda lines of the two gate rows are joined on met1 at both ends of the block, outside the array. The gate lines of both halves run the full width of their row side by side.

## 4. Ports

Every port is labelled on met2 in the top cell, at the left end of its line, as the following table lists.

| Port | Line |
|---|---|
| xp, xn | input lines over the bottom heads |
| vgp, vgn | virtual-ground lines over the bottom nfet row |
| g3 to g0 | nfet gate lines above the bottom nfet row |
| gb3 to gb0 | pfet gate lines below the bottom pfet row |
| g7 to g4 | nfet gate lines below the top nfet row |
| gb7 to gb4 | pfet gate lines above the top pfet row |
| vdda | n-well tap lines of both rows |
| vss | substrate tap line of the bottom row, joined to the tap ring |

vd, the node that joins the clear strings of both halves, is no port of fa_dac and carries no label. LVS matches it as an inner net, and the extraction names it vd.

## 5. Extraction

Magic extracts each unit as sky130_fd_pr__res_high_po_0p35 with l=49, each as its own device, and no device is merged with m. The schematic uses the same device name, which the kit's combined models define as the res_high_po model at w=0.35. The extracted netlist of the layout with the steer gates (`signoff extract signoff/fa_dac.toml fa_dac`) holds the following devices.

| Device | Use | Count |
|---|---|---|
| res_high_po_0p35, l=49 | live unit | 90 |
| res_high_po_0p35, l=49 | end dummy, every terminal on vss | 4 |
| res_high_po_0p35, l=77.54 | dummy strip, every terminal on vss | 2 |
| nfet_01v8_lvt | transmission gate | 38 |
| nfet_01v8_lvt | steer gate | 8 |
| pfet_01v8_lvt | transmission gate | 38 |
| pfet_01v8_lvt | steer gate | 8 |

LVS drops the six dummies as shorted devices and matches the other 182. The wiring capacitance is 551 fF. The switched nodes carry the following capacitance, including coupling to every other net.

| Node | Capacitance |
|---|---|
| s node of a unit gate, top row | 2.8 to 3.05 fF |
| s node of a string gate, bottom row | 2.34 to 2.96 fF |
| string link between neighbouring columns (all of bit 0) | 0.76 to 0.78 fF |
| string link over one head (bits 1 and 2) | 1.25 to 1.3 fF |
| string crossing, bit 0 (p, n) | 1.8 and 5.1 fF |
| string crossing, bit 1 (p, n) | 9.4 and 7.9 fF |
| string crossing, bit 2 (p, n) | 6.5 and 7.3 fF |
| string crossing, bit 3 (p, n) | 4.5 and 4.7 fF |

When its gate turns on, node k of an N-unit string, counted from the input, delivers into the integrator about C (k/N)^2 times the voltage that the string's gate end held while the gate was off. A parallel unit (N = 1) holds the input voltage. A clear string's gate end is held at vd by its steer gate, so the strings' share follows vd, at the input common mode and alike in both halves, in place of the input. The sum of C (k/N)^2 over the switched nodes of one half is 66.0 fF for the p half and 66.5 fF for the n half. The parallel units account for 43.1 and 42.9 fF of it (bit 7 for 22.9 and 22.7 fF), and the strings for the rest (bit 0 for 6.7 and 7.4 fF).

The following table compares the layout before the steer gates (the extraction of commit 6e75bb4) with this layout (its `signoff extract signoff/fa_dac.toml fa_dac`). A node's capacitance is the sum of every C element on it in build/extracted/fa_dac.spice. The string inner nodes are the 52 nodes between two units of a string. wiring_fF is the figure of `signoff run signoff/fa_dac.toml`, the sum of every C element.

| Figure | Before (6e75bb4) | After |
|---|---|---|
| nfet_01v8_lvt | 38 | 46 |
| pfet_01v8_lvt | 38 | 46 |
| res_high_po_0p35, l=49 / l=77.54 | 94 / 2 | 94 / 2 |
| block over the tap ring | 84.76 x 83.02 um, 7037 um2 | 84.76 x 83.02 um, 7037 um2 |
| area_um2 of signoff (bounding box) | 7078.8 | 7078.8 |
| s node of a string, mean of xhalfp_s0..s3 and xhalfn_s0..s3 | 2.51 fF (2.25 to 2.76) | 2.65 fF (2.34 to 2.96) |
| string inner node, mean of 52 | 1.71 fF (0.76 to 9.42) | 1.71 fF, every node unchanged |
| vd | (no such node) | 32.3 fF, of which 6.6 to vgn and 6.5 to vgp |
| wiring_fF | 504.8 | 551.5 |

The s nodes grow by 0.14 fF on average (0.08 to 0.21 fF), the coupling of the steer gates' poly and of vd; their diffusion is the string gate's, shared. The rest of the added wiring is vd itself and the steer gates' g and gb lines, and it adds 4.1 fF to vgp and 4.8 fF to vgn.

## 6. Verification

The configuration signoff/fa_dac.toml checks the block with the KLayout and Magic rule decks, LVS by Magic and netgen, and capacitance extraction. Its one row is the DC bench benches/dac.sp, which turns each bit on alone and reads its conductance from the differential current through the virtual-ground ports vgp and vgn. It reads them there because a clear string conducts from x into vd, which sits at the virtual grounds' voltage in the bench, so setting a string bit moves its current from vd to vg and hardly changes the current into x. The ports are biased at the common mode of fa_vcm, the replica of the integrators' trip point. The weights, normalised to a 255 LSB sum, must lie within 0.75 LSB of binary with mismatch at every corner. With 10 fixed-seed mismatch samples a corner, the bench gave the following worst errors on the extracted layout (the samples of `signoff run signoff/fa_dac.toml`). Before is the layout and bench of commit 6e75bb4, without steer gates and reading the currents into xp and xn.

| Corner | Worst weight error, before | After |
|---|---|---|
| tt | 0.20 LSB | 0.21 LSB |
| ss_cold | 0.30 LSB | 0.28 LSB |
| ff_hot | 0.18 LSB | 0.20 LSB |

Two planted faults check that the checks can fail. tests/faults/dac_dummy_tie_live_column.patch shorts xp to vss, which LVS refuses. tests/faults/dac_steer_nfet_on_g.patch drives bit 3's steer nfet from g3 in place of gb3, in the schematic and the layout alike, so LVS matches. Bit 3's string then also conducts into vd while set, its weight falls from 8 to about 4 LSB, and dac_bit_weights fails by 3.5 to 4.2 LSB.

The channel configuration signoff/channel.toml simulates the extracted netlist in every bench. The following table gives the channel rows that the switched charge of the DAC affects most, from the clean-clone CI run of commit 6ed3c25 (`signoff run signoff/channel.toml`) with the extracted steered fa_dac and the other blocks as schematics, beside the CI run of commit 53a8ad1 before the steer gates.

| Row | Worst figure, before (53a8ad1) | After (6ed3c25) |
|---|---|---|
| Rejection at tt, no mismatch | 49.43 dB | 52.57 dB |
| Rejection at ss_cold, no mismatch | 47.15 dB | 51.07 dB |
| Rejection with mismatch, 5 samples at each corner | 46.34 dB (ss_cold) | 50.17 dB (ss_cold) |
| Passband gain at tt | -0.052 dB | -0.094 dB |
| Recovered weights against the DAC's conductances, 5 samples at each corner | 0.091 LSB | 0.091 LSB |
| Recovered weights against binary, 5 samples at each corner | 0.25 LSB | 0.32 LSB |

The rejection at tt exceeds the 50 dB design aim by 2.6 dB and meets the 40 dB limit with 12.6 dB to spare. The crossings of bits 1 and 2, which span most of the array, are the largest string nodes that remain, and with the strings steered their charge follows vd, not the input.
