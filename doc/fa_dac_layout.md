# fa_dac layout

## 1. Array

Both DAC halves are drawn as one row of 94 res_high_po units at a pitch of 0.83 um, 90 live units between two dummy units at each end. Each unit is 0.35 um wide with a 49 um body and a 2.08 um contact head at each end, as the kit's generator draws sky130_fd_pr__res_high_po_0p35. Every head of the row lies on the same two lines.

The live units are enclosed by a ring of dummies of the same device. The end dummies close it at the sides, and a lying dummy strip closes it above and below the row. Each strip is 0.35 um wide and 81.70 um long. Its 77.54 um body spans all 94 columns, and its heads lie beyond the end dummies. The strips stand 0.48 um off the unit heads, the same space as between two units, so every live unit sees the same poly at the same space on all four sides. They lie under the nearest routing tracks and add no area.

A p+ substrate tap ring (vss) encloses the whole block. Every dummy is tied to it on li at both heads, and the array's p+ implant runs into the ring's.

The left half of the row (columns 0 to 44) is mirrored onto the right half (columns 45 to 89) with the same DAC half in each mirrored pair. The centroid of every bit of either half is therefore at the array's centre, and a linear gradient in any direction moves no bit, with one exception. Bit 4 has a single unit in each half, so its p unit (column 44) and its n unit (column 45) each sit half a pitch (0.415 um) from the centre.

The strings of bits 0 to 3 nest about the centre, shortest inside, and every third column holds a unit of bits 5 to 7. Within each bit the halves alternate unit by unit. Each string snakes through its units on the left and on the right, and crosses the centre once, between its two innermost units.

## 2. Floor plan

The row below is printed by `layout/fa_dac.py --plan`, which also lists every column's x position and the nets on its heads. Dummies are marked d, and g marks a column whose bottom head drives a gate. The dummy strips above and below the row are not shown.

```
bit   dd007007007007007007007007116116116116225225334433522522611611611611700700700700700700700700dd
half  ddpnpnpnpnnnpppnpnpnpnnnpppnpnpnpnnnpppnnnppnppnpnppnnnpppnnnpnpnpnpppnnnpnpnpnpppnnnpnpnpnpdd
gate    g.g..g..g..g..g..g..g..gg.g..g..g..gg.g..g.ggg.gg..gg.g..g..g..gg.g..g..g..g..g..g..g..gg.
```

## 3. Gates and wiring

The 38 transmission gates stand in one row below the array, in the column order of the units that they switch. Each gate's source contact sits under its own column where there is room. Gates of the left half extend to the left and those of the right half to the right, so the gates of columns 44 and 45 do not collide. Where gates crowd, they are moved outwards and their s lines take a short met2 jog. An nfet row sits above a pfet row in an n-well, with a p+ tap strip and an n+ tap strip between them. Both rows carry the lvtn marker of the low-Vt devices.

All horizontal lines are met2 and all vertical lines met1. The lines are placed as follows, nearest to the array first.

| Place | Lines |
|---|---|
| Above the array | string links of the p and n halves, bit 3 crossings, xp, xn |
| Below the array | string links of the p and n halves, crossings of bits 2, 1 and 0, xp, xn |
| Above the nfet row | gate jogs, g7 to g0 |
| Between the rows | vss, vgp, vgn, vdda |
| Below the pfet row | gb7 to gb0 |

The xp and xn lines above and below the array are joined at both ends of the block. The input, virtual-ground and gate lines of both halves run the full width of the block side by side.

## 4. Ports

Every port is labelled on met2 in the top cell, at the left end of its line.

| Port | Line |
|---|---|
| xp, xn | input lines below the array |
| vgp, vgn | virtual-ground lines between the gate rows |
| g7 to g0 | nfet gate lines above the nfet row |
| gb7 to gb0 | pfet gate lines below the pfet row |
| vdda | n-well tap line |
| vss | substrate tap line, joined to the tap ring |

## 5. Extraction

Magic extracts each unit as sky130_fd_pr__res_high_po_0p35 with l=49, each as its own device, and no device is merged with m. The schematic uses the same device name, which the kit's combined models define as the res_high_po model at w=0.35. The extracted netlist holds the following devices.

| Device | Use | Count |
|---|---|---|
| res_high_po_0p35, l=49 | live unit | 90 |
| res_high_po_0p35, l=49 | end dummy, every terminal on vss | 4 |
| res_high_po_0p35, l=77.54 | dummy strip, every terminal on vss | 2 |
| nfet_01v8_lvt | transmission gate | 38 |
| pfet_01v8_lvt | transmission gate | 38 |

LVS drops the six dummies as shorted devices and matches the other 166. The wiring capacitance is 535 fF. The strips lie between the string links and the substrate, so they change the total capacitance of no signal node by more than 0.1 fF. The switched nodes carry the following capacitance, including coupling to every other net.

| Node | Capacitance |
|---|---|
| s node of a gate | 3.5 to 5.0 fF |
| string link inside one side | 1.7 to 2.0 fF |
| string crossing, bit 0 | 9.5 and 10.9 fF |
| string crossing, bit 1 | 5.5 and 6.3 fF |
| string crossing, bit 2 | 3.1 and 3.8 fF |
| string crossing, bit 3 | 2.1 and 2.6 fF |

## 6. Verification

The configuration signoff/fa_dac.toml checks the block with the KLayout and Magic rule decks, LVS by Magic and netgen, and capacitance extraction. Its one row is the DC bench benches/dac.sp, which turns each bit on alone and reads its conductance from the differential current into xp and xn. The ports are biased at the common mode of fa_vcm, the replica of the integrators' trip point. The weights, normalised to a 255 LSB sum, must lie within 0.75 LSB of binary with mismatch at every corner. With 10 fixed-seed mismatch samples a corner, the bench gave the following worst errors on the extracted layout (`signoff sim signoff/fa_dac.toml dac --corner CORNER`, the samples that `signoff run` uses).

| Corner | Worst weight error |
|---|---|
| tt | 0.25 LSB |
| ss_cold | 0.31 LSB |
| ff_hot | 0.24 LSB |

The two strips are in the simulated netlist and draw their own mismatch, so each sample differs from what it was without them. The weights without mismatch are unchanged.

With the ports at vdd/2 instead, the error at ss_cold reached 0.84 LSB in one of ten samples, because the string gates lose their drive when the virtual ground sits 80 mV above the trip point. Bit 1 then read 1.81 LSB without mismatch.
