# Drawn layouts

Each drawn block has a Magic Tcl script here that draws it from the kit's device generators and plain paint, and a configuration `signoff/BLOCK.toml` of kind analog that judges it. `make layout` draws every block into `build/layout/` and signs each one off (DRC, LVS, extraction and the block's own row), and `make layout-png` redraws the pictures in `doc/`. Neither GDS nor extraction output is committed.

## Ladder

![ladder](../doc/layout_ladder.png)

The ladder (`layout/ladder.tcl`) is 811.66 um wide and 118.0 um tall. Two cells come from the cap_mim_m3_1 generator: `ladder_unit`, the 8 um by 8 um unit, and `ladder_plate`, one C_IN plate. The top cell `ladder` places them as instances and carries the wiring in metal3, metal4 and metal5. C_IN lies to the west, the unit array to the east.

The six section capacitors are one array of 27 columns by 9 rows of units inside a ring of dummy units, 319 units in all (207 active) at a pitch of 11.1 um by 9.6 um, so that every unit has the same neighbours. Each column holds one net pair. Its top plates are joined by a metal4 chain down the middle of the column and its bottom plates by a chain along the generator's contact strip on the east side. The two chains leave at opposite ends through the ring, and each dummy that a chain passes is tied to that chain's net. Sections 1 and 3 send their top plates north and section 2 sends them south, so each tap meets the bottom plates of the next section's series units on the same side. Shunt bottom plates are on VSS, series bottom plates on the tap nearer the input and the C_IN bottom plates on IN.

| Section | Columns, west to east | Series units | Shunt units | Spare slots |
|---|---|---|---|---|
| 1 | P P P S P S P P P | 13 (7 and 6) | 62 | 6 |
| 2 | P P P P S P P P P | 6 | 59 | 16 |
| 3 | P P P P S P P P P | 8 | 59 | 14 |

The series columns sit at the centre of their section, and the shunt columns lie symmetrically about them, with the shorter shunt columns spread so that the shunt centroid stays within about a quarter of a column of the series centroid. Spare slots are dummies at the ends of short columns, next to the ring.

C_IN is set by `c_in_pf` at the top of the script (80 pF, so that T0 sees about 0.95 of RFIN at 770 MHz). The plates are as tall as the nine unit rows (86.4 um), as few as keep each plate at most 50 um wide, and as wide as the model's area and edge terms need at tt. The script prints the plate count and size, which the C_IN instance in `xschem/ladder.sch` must carry as MF, W and L (today 10 plates of 46.04 um by 86.4 um). LVS fails if the two differ.

| Port | Layer | Place |
|---|---|---|
| IN | metal3 | west end of the IN track, north-west corner |
| T0 | metal4 | north edge, over the C_IN plate next to the array |
| T1 | metal4 | north edge, over section 1 |
| T2 | metal5 | north edge, over section 2, rising over T2's own top plates from the south track |
| T3 | metal4 | north edge, over section 3 |
| VSS | metal3 | west end of the outer south track |

The taps leave on the north edge, where the gain cells are to be placed with cell 0 at the west end. T0 runs only over the C_IN plates, along the inner south track to the section 1 series columns, and up its pin, so it stays clear of OUT as long as OUT runs along the far side of the cells.

## Results

These figures come from one `make layout` run (`signoff run signoff/ladder.toml -j 2`) on the layout above, with the row simulated on the extracted netlist. The run took 22 s with the drawing (40 s for the sign-off alone with `-j 1`).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no errors |
| LVS | match, with the 72 dummies (each shorted to one net) dropped |
| T0 to T3 at 770 MHz, four corners with ten mismatch samples each | 51.21 to 51.50 dB, limit 50 to 54 dB |
| T0 over IN at 770 MHz (printed) | -0.66 to -0.64 dB |

The bench (`benches/ladder.sp`) drives IN and loads each tap with its cell's gate capacitance at VCTRL_MAX (0.45, 0.23, 0.29 and 0.46 pF, from the schematic operating point at tt) and its R_ISO.

Extracted capacitance of IN and T0 to other nets, from the same run:

| Between | Extracted | Origin |
|---|---|---|
| IN and T0 | 1083 fF | metal4 over metal3 inside the C_IN plates |
| IN and VSS or substrate | 209 fF | 204 fF from the C_IN bottom plates |
| T0 and T1 | 91 fF | metal4 over metal3 inside the 13 CS1 units |
| T0 and T2 or T3 | none | |
| T0 and VSS or substrate | 78 fF | about 56 fF from the CS1 bottom plates and the C_IN plate edges (extracting the unit and plate cells alone), the rest from the five dummies on T0, the track and the pin |

Magic counts the metal4 top plate over the metal3 bottom plate of every MIM as wiring capacitance (7.0 fF per unit, 5.3 % of it, and 4.3 % of C_IN), because it does not treat the MIM top electrode as a shield. The extra scales every unit alike, so the ladder's ratios hold, but extracted MIM values read high by that much.

The C_IN bottom plates add about 8 fF per pF of C_IN from IN to ground. With the extracted ladder in place of its schematic, the worst S11 of the whole LNA (`ac` bench, from a scratch copy of `signoff/noon_ladder.toml` with the ladder's layout) moved from -13.97 to -12.55 dB at tt and from -12.77 to -11.48 dB at ss_cold. The other corners and the other benches were not run with the extracted ladder. At 70 to 120 pF the bottom plates would add 0.6 to 1.0 pF at RFIN.

## Steering

![steering](../doc/layout_steering.png)

The steering (`layout/steering.tcl`) is 408.7 um wide and 193.8 um tall. Every device comes from the kit's generators, one cell for each size (`steering_pair`, `steering_mirror`, `steering_divider_row` and so on), and the top cell `steering` carries the wiring. From west to east it holds a bus of vertical metal3 lines for the sources and drains of the pairs, the pair cascade, a second bus for the pair gates and the divider taps, a column of seven MIMs, the trim tree above the control attenuator, and the divider array.

The pair cascade is seven rows of nfet_01v8_lvt fingers of 10 um at L = 0.5 um, 0.79 um apart, at a row pitch of 15 um. From the south they hold the boost pair, the two rows of pair 1A, the two rows of pair 1B, pair 2 and pair 3, so the current climbs the cascade row by row. A unit is two fingers about a shared drain, and the units of a row follow ABBA or BAAB. Each row's source and drain rails run in metal2 over the diffusion to the west bus, its two gate rails run above it to the east bus, and a substrate tap runs below it. The reference rows lie south of the cascade, and MTAIL's drain rises straight to the source rail of pair 1A's first row. The four output mirrors lie north of it in one well, as two rows of two, with the followers in the channel between. IB0 to IB3 rise from the mirrors to the north edge, while VCTRL and vca stay in the east bus and the attenuator, more than 25 um from any IB line.

| Group | Drawn as |
|---|---|
| M1AR, M1AC | two rows of 162 fingers, 80 units each, ABBA in the first row and BAAB in the second, a dummy finger at each end |
| M1BR, M1BC | the same, in the next two rows |
| M2R, M2C and M3R, M3C | one row each of 162 fingers, ABBA, dummies at the ends |
| M0R, M0C | one row of 26 fingers, ABBA, dummies at the ends |
| MDk, MOk | one row of 18 pfet_01v8 fingers (10 um, L = 2 um) for each mirror, ABBA, dummies at the ends |
| MPD, MPT | one row of 10 pfet_01v8 fingers (5 um, L = 1 um), ABBA, dummies at the ends |
| MTAIL, MRT | MTAIL in two halves of 40 um either side of MRT, dummies at the ends |
| MREF, MNT, MTB, MS0 to MS3 | one row on L = 1 um, MS0 MS1 MNT MREF MTB MS2 MS3, dummies at the ends |
| divider | one array of 12 rows of 25 units of res_high_po 5.73/3.75 um, 6.21 um by 13.5 um apart, a dummy at each end of every row |
| RCA, RCB | one row of 27 units of res_high_po 0.69/20 um, a dummy at each end |

A dummy's gate is tied to the diffusion beside it, so each one is shorted to one net and LVS drops it. The divider snakes up from VSS at the south-west corner to VDD on the top row. A step of the chain is one unit, or two in parallel for the trim segments and the half unit to vb. Each row holds an odd number of steps, so every row enters at the bottom and leaves at the top, and the rows join at their ends. Spare slots at the ends of rows 6, 7 and 11 are dummies too (38 dummies and 262 units in all). The taps leave the array on its west side in the order of the chain. A tap on the top of a row rises in metal2 to the channel above, a tap on the bottom falls in metal3 to the channel below, and both turn west to the edge.

The divider decoupling MIMs, CVCA and CB have their top plates on the signal and their bottom plates on VSS. The attenuator runs from VCTRL in its west unit to vca after 11 units and to vb after 25. The trim tree holds its pfets in a well at the bottom and its nfets above, with their sources and drains on a band of metal2 tracks between the rows and the select lines on bands outside them.

| Port | Layer | Place |
|---|---|---|
| VCTRL | metal3 | south edge, x = 68.5 um (east bus) |
| TRIM2, TRIM1, TRIM0 | metal3 | north edge over the trim tree, x = 109.2, 108.3 and 107.4 um |
| ITAIL | metal3 | south edge, x = -14.9 um |
| VBN | metal3 | south edge, x = 6.5 um |
| IB0, IB1, IB2, IB3 | metal3 | north edge over the mirrors, x = -31, 13, -7 and 37 um |
| VDD | metal3 | south edge, x = -74.5 um (west bus), and a metal4 trunk along the north edge |
| VSS | metal4 | west end of the trunk along the south edge |

Coordinates are in the cell's own um. The origin lies midway across the pair rows, on the centre line of the boost pair's row. The block spans x = -84.4 to 324.3 um and y = -44.8 to 149.0 um. Inner nets carry labels with their schematic names (vr2, vca, tail1 and the others), so a bench on the extracted block can probe them as `v(x1.vr2)`.

## Steering results

These figures come from one `signoff run signoff/steering.toml -j 2` on the layout above, with the row simulated on the extracted netlist at the four corners (no mismatch samples). The sign-off took 1 min 47 s, and drawing the GDS (`make build/layout/steering.gds`) 1.6 s.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no errors |
| LVS | match, 366 devices and 12 ports, dummies dropped |
| IB1/ITAIL at VCTRL_MIN, code 4 (`steering_block`) | 0.0369 (tt), 0.0308 (ss_cold), 0.0589 (ss_hot), 0.0432 (ff_hot), limit at most 0.1 |

The bench (`benches/steering_block.sp`) drives ITAIL with 100 uA, sweeps VCTRL over 17 points from VCTRL_MIN to VCTRL_MAX at code 4 into the replica diode loads of `benches/steering.sp`, and steps VR2 over the eight codes. It holds no @m probe, so it runs on the extracted block. On the schematic the row reads 0.0369, 0.0303, 0.0582 and 0.0437 at the same corners. VR2 rises monotonically from 0.5668 VDD (code 0) to 0.5808 VDD (code 7) on both.

Extracted capacitance of the nets that leave the block, from the same run:

| Net | Extracted | Largest parts | Schematic estimate |
|---|---|---|---|
| VCTRL | 493 fF | 134 fF to tail1b, 118 fF to VSS, 69 fF to tail2, 67 fF to tail1 | 50 fF |
| vca | 288 fF | 98 fF to VSS (38 fF of it the CVCA plates), 67 fF to tail3, 33 fF to pg3 | none |
| VBN | 55 fF | 51 fF to VSS, 38 fF of it the CB plates | 50 fF |
| IB0, IB1 | 25 fF each | 10 fF to VDD, 8 fF to their mirror's gate | 50 fF each |
| IB2, IB3 | 22 fF each | 10 fF to VDD, 8 fF to their mirror's gate | 50 fF each |
| vr2 | 174 fF | 72 fF to VSS (38 fF of it the CVR2 plates), 33 fF to pg1, 32 fF to tail2 | 20 fF |

Most of VCTRL's and vca's capacitance lies inside the pair rows, where their gate fingers run under the source and drain rails. VCTRL and vca have no extracted capacitance to any IB line. Magic counts the metal4 top plate over the metal3 bottom plate of each 20 um MIM as 35.8 fF of wiring (2.1 fF more to the substrate), as it does for the ladder's units. The extraction of the whole block totals 5245 fF of wiring.

## Gain cells

![gain cells](../doc/layout_gain_cells.png)

The gain cells (`layout/gain_cells.tcl`) are 510.06 um wide and 71.88 um tall. The cell's origin is the ladder's north-west corner, so that the block placed there has each tap input directly over the ladder's tap, and it spans x = 253.47 to 763.52 um. From south to north it holds a VSS strap, a band with R_ISO0 to R_ISO3 and the hold-offs, nine metal3 tracks, the gate straps, one row with every input device, cascode, replica and copy, the VCAS strap, the OUT strap, then R_L, XC_PB and the pfet load beside one another, and the VDD strap. The power-on path (R_POR, C_POR, the inverter and M_PRE0) lies west of the row.

Each cell is split into legs, which LVS merges. A leg is an input device of 30 fingers with every gate contacted on its south side, and a cascode of the same fingers directly above it with every gate contacted on its north side. The input's drain columns run straight up in metal1 into the cascode's source columns, and a metal1 strap between the two devices joins the middle node of all legs of one cell. Each device has its own p+ guard ring, shared with its neighbours of the same finger, so the row is tied to the substrate at every leg. The legs line up on the ring between input and cascode, so that a leg of 4.68 um fingers reaches 0.68 um further south and north than one of 4 um fingers. Where the finger changes, the legs stand 0.5 um apart with a ring side each.

| Group | Legs | Fingers, input and cascode each |
|---|---|---|
| cell 0 | 10 | 300 of 4.68/0.15 um |
| replica 0 | 1 | 2 of 4.68/0.15 um |
| cells 1, 2 and 3 | 5 each | 150 of 4/0.15 um |
| replicas 1, 2 and 3 | 1 each | 1 of 4/0.15 um |
| M_PC0 under M_PCC | 1 | 2 of 4.68/0.15 um |
| M_PC1, M_PC2 and M_PC3 | 1 each | 1 of 4/0.15 um, the cascode above tied to PC |
| dummies | 10 | 2 of the neighbouring cell's finger, every terminal on VSS |

The row runs west to east as dummy, cell 0, dummy, replica 0, dummy, cell 1, dummy, replica 1 and so on to the dummy after replica 3, then the copies M_PC1, M_PC2, M_PC3 and M_PC0 and a last dummy. A replica is a leg of its cell's own finger, so each cell is exactly 150 replicas in parallel, and every end of a cell and both sides of a replica see a dummy. The copies that bias the pfet load are the replicas' own fingers too, side by side at the east end, where PB leaves. LVS drops the dummies of both rows and the three tied cascodes as shorted.

The pfet load lies north of the OUT strap in one n-well: a dummy, M_PLOAD in 5 legs of 30 fingers of 4/0.35 um, a dummy, M_PDIODE in 2 such fingers and a dummy, each dummy of 2 fingers with every terminal on VDD. The gates are contacted on the north side and joined by a metal2 collector (PB). Each load drain rises in metal3 from the south half of its column into the OUT strap and each load source from the north half into the PS strap (metal3 and metal4), which feeds the south heads of R_PS. R_PSD stands over the diode with its south head on the diode's source. The well is tied at both ends of the row to the VDD strap.

XC_PB is eight MIMs of 25 by 25 um in a row between R_L and the pfet load, 1.2 um apart, which keeps each capacitor 1.34 um from any metal3 but its own plate. Each bottom plate reaches the VDD strap through its own via3 strip and metal4, and each top plate reaches PB through a metal4 tongue, a via4 beyond the capacitor and a metal5 bus over the MIMs, which comes down to the collector at its east end. R_L is one generator cell of 12 legs of 5.73/21.7 um with its south heads on the OUT strap.

The hold-offs lie in the band between the R_ISOs, 3.5 um clear of the tap risers, in the order of the table in the script. The same table carries the T0 recharge path (M_GUP, M_GH0, M_GB1, M_GB2, M_GT0 and M_PRE1). Each nfet's ring goes to the VSS strap, and the four pfets (M_HP3, M_HP0, M_HP1, M_GUP) share one n-well, tied through their rings and sources to a VDD track. M_GUP's gate is on VSS, which takes a VSS track of its own, tied by a via3 to the metal4 VSS bar at the east end. M_GT0's gate and M_PRE1's source reach T0 through a T0 track, landed on R_ISO0's T0 head where it rises into the T0 strap. M_PRE1 draws about 1 mA from the VDD track for about 0.2 us after each hold at VDD, through one via2 landing whose DC limit is 0.48 mA; its average current is microamperes, and the landing is not yet sized for the peak. M_ON3 is a fraction of a replica and is drawn at its own width. R_ISOk is turned a quarter and lies under the east end of cell k, with its west head rising into the Tk strap. The figures in this section were taken before the recharge path and the two tracks were added, and the gain cells are redrawn in the next revision; the block passes its own configuration (DRC, LVS and its row) with them.

R_POR is one snake drawn by the generator, 25 fingers of 0.69 by 48.15 um, which Magic extracts as one resistor of 1199.9 um. The generator draws a snake's heads without li or metal, so the script adds them. C_POR stands above the VSS strap with its strip on the strap, and its top plate joins PON in metal4. The generator's bottom-plate strip carries metal4 up the capacitor's east side, between the top plate and PON, so the PON bar passes north of the capacitor and drops to the inverter's gate beside it. A bar at the inverter's own height, which follows the row, shorts PON to VSS through the strip once the row sits 2.2 um lower, as it does with nine tracks. M_PRE0 lies west of the first dummy at the height of the inputs. Its two source columns join the T0 strap, run on west from cell 0, from the south, and its drain column rises north to the west end of the OUT strap, so T0 and OUT meet only inside the device.

| Net | Wiring |
|---|---|
| VSS | metal2 band over the input devices, with via1 on every source column and ring side, under a metal3 and metal4 plate; bars at both ends down to a metal3 strap along the south edge |
| D0 to D3, PC | metal1 only, between each input and its cascode |
| OUT | a metal3 riser from every cascode drain column north into the OUT strap (metal3 and metal4), which runs from M_PRE0's drain to PB's riser |
| VCAS | metal2 strap over the live cascode gate bars, one level for each finger with a step over a dummy, out to the east edge and down to a track for the hold-offs |
| T0 to T3 | metal2 strap under the gate bars of the cell; the tap rises from the south edge into it |
| IB0 to IB3 | metal3 track from the east edge to the replica, copy, R_ISO and hold-offs that use it; the replica's drain comes down in metal3 through an opening in the VSS plate |
| PB | metal3 riser from M_PCC at the east end of the row to the collector, metal5 bus to the MIMs |
| VDD | metal3 and metal4 strap along the north edge, metal3 only where OUT crosses it; metal4 bar at the east end down to the hold-offs' track |

| Port | Layer | Place |
|---|---|---|
| T0, T1, T3 | metal4 | south edge, x = 465.12, 517.40 and 717.20 um |
| T2 | metal5 | south edge, x = 628.40 um |
| IB0 to IB3 | metal3 | east edge (x = 763.52 um), tracks 0.5 um wide from y = 11.145, 12.245, 13.345 and 14.445 um |
| VCAS | metal2 | east edge, y = 34.475 to 35.675 um |
| OUT | metal4 | north edge, x = 323.56 um |
| VDD | metal4 | north edge, the VDD strap |
| VSS | metal4 | south edge, the west VSS bar at x = 326.5 to 329.5 um |

Coordinates are from the ladder's west edge and from the block's south edge. Every size stands at the top of the script: the finger and fingers of each cell, replica and copy, the fingers of a leg and of a dummy, the pfet load and its diode, each resistor as w, l and legs, the snake of R_POR, the MIMs, the power-on devices and a table of the hold-offs with their nets, so that a change of size is a change of one line. The script stops with a message when a cell is not a whole number of legs, when the hold-offs do not fit between the R_ISOs, when the pfet load reaches past the OUT strap, when the MIMs do not fit between R_L and the load, when R_PS is wider than the load, when the VCAS strap would have to step between two live cascodes, or when two tap jogs on one layer would cross. The tap positions and layers are read from the labels in `build/layout/ladder.mag`, against the ladder's bounding box, and the row is placed where every tap lies over its own cell. Where no such place exists, T0 goes over the middle of cell 0 and a tap that misses its cell jogs once along the device band.

## Gain cell results

These figures come from one `signoff run signoff/gain_cells.toml -j 2`, with the row simulated on the extracted gain cells and ladder at the four corners. The run took 1 min 38 s, and drawing the block about 2 s.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no errors |
| LVS | match, 48 devices and 12 ports after merging, with the shorted dummies dropped |
| Cell current over 150 IBk, worst of cells 0 to 3 (row, 0.9 to 1.1) | tt 1.009, ss_cold 0.995, ss_hot 1.004, ff_hot 1.057 |
| OUT over RFIN at 770 MHz, cell 0 on (printed) | tt 18.23, ss_cold 18.53, ss_hot 16.51, ff_hot 16.40 dB |

The bench (`benches/gain_cells_block.sp`) takes VBN from the ITAIL fixture into a 20/1 diode and feeds one IBk at a time with 100 uA from a pfet_01v8 mirror, measured through a 0 V source. VCAS comes from the cascode_bias schematic and RFIN is terminated by the termination schematic with the 20 nH coil, and OUT carries 1 pF for the buffer. The block's supply current, through a 0 V source, carries the cell under test through R_L and the pfet load, the load's bias branch, which the copy of replica k sets to about IBk, and, with cell 3 on, the hold-off mirrors. The bench subtracts IBk and divides by 150 IBk. On the schematic at tt, a scratch copy of the bench that also read the input devices' own current gave 1.0088 for cell 0 and 1.0053 for cells 1 to 3, with the hold-offs of cells 2 and 3 still in the schematic. The row now reads 1.0088 for cell 0, 1.0055 for cells 1 and 2, and 1.0093 for cell 3, where the hold-off mirrors carry 3 IB3/4 (`signoff sim signoff/gain_cells.toml gain_cells_block --schematic`).

On the schematic the row reads 1.009 (tt) and 1.042 (ff_hot) for cell 0, 1.006 at both corners for cells 1 and 2, and 1.009 and 1.010 for cell 3. The extracted block reads the same at tt but 1.057 for cell 0, 1.034 for cells 1 and 2 and 1.038 for cell 3 at ff_hot, where OUT sits at 1.25 V. The difference was not traced further. With ten mismatch samples at tt (`signoff sim signoff/gain_cells.toml gain_cells_block --samples 10`) the layout's ratios spread from 0.93 to 1.09 for cell 0 (sigma 0.055) and from 0.92 to 1.12 for cells 1 to 3 (sigma 0.032 to 0.060), which the row does not cover (`doc/notes/cells-replica-mismatch.md`).

Extracted capacitance between nets of the gain cells, from the same run:

| Between | Extracted | Origin |
|---|---|---|
| T0 and OUT | 1.02 fF | 0.97 fF between M_PRE0's own drain and source columns (li and metal1 of the generator's device, 5 um long), 0.05 fF in the rest of the wiring |
| T1, T2 or T3 and OUT | 0.03 fF each | |
| one tap and another | none | |
| a tap and an IBk | 0.49 fF at most (T1 and IB0) | |
| T2 or T3 and H1 | 1.0 and 1.6 fF | the H1 track under the tap risers |
| T0 and VSS | 116 fF | |
| T1, T2 or T3 and VSS | 63 to 64 fF | |
| Tk and its middle node Dk | 30 fF (T0), 13 fF (T1 to T3) | |
| Tk and VCAS | 1.1 fF (T0), 0.5 to 0.9 fF (T1 to T3) | |
| VCAS and OUT | 171 fF | the cascodes' gates beside their drain columns |
| VCAS and VSS | 167 fF | |
| OUT and Dk | 264 fF (D0), 113 fF (D1 to D3) | the cascodes' own drain and source columns |
| OUT and PS, PB, VDD | 82, 37 and 25 fF | mostly inside the pfet load (`doc/notes/cells-layout-pload-coupling.md`) |
| OUT and VSS | 81 fF | |
| PB and VDD | 494 fF | the XC_PB plates, counted as wiring as in the ladder |

The T0 figure was split by extracting a copy of the block without M_PRE0's device cell, which left 0.05 fF. That copy still held the hold-offs of cells 2 and 3, and T0 to OUT read 1.02 fF in both drawings. M_PRE0's own drain-to-source capacitance in its off state is the device's and lies in its model.

With the extracted gain cells in place of their schematic netlist (which carries wire-load estimates, 50 fF on OUT and 20 fF on each tap), the `ac` bench of the whole LNA, run one corner at a time through `signoff sim` on a scratch copy of `signoff/noon_ladder.toml` without mismatch samples, gave the figures below. The other blocks were schematics, and no other bench was run. These figures were taken on the drawing and schematic that still held the hold-offs of cells 2 and 3, and the bench was not run again after their removal.

| Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Gain at VCTRL_MIN, 470 MHz | 23.78 (24.30) | 26.24 (26.73) | 19.64 (20.16) | 19.37 (19.72) |
| Gain at VCTRL_MIN, 770 MHz | 21.62 (22.47) | 23.53 (24.27) | 17.39 (18.19) | 17.90 (18.55) |
| Gain at VCTRL_MAX, 770 MHz | -30.88 (-31.47) | -28.98 (-29.91) | -27.20 (-26.26) | -32.67 (-32.88) |
| Worst S11 | -13.63 (-13.26) | -13.37 (-13.60) | -12.85 (-12.56) | -12.92 (-12.62) |

Figures in parentheses come from the same bench on the schematic netlists (`signoff sim signoff/noon_ladder.toml ac --samples 0`). The extracted cells cost 0.5 to 0.9 dB of gain at VCTRL_MIN, mostly through the wiring capacitance on OUT, and at ss_hot they bring the gain at VCTRL_MAX under the limit of -27 dB that the schematic misses by 0.74 dB.

Several things in this flow were not obvious. Magic's `units microns`, left set after reading the ladder's bounding box, makes the generators draw devices with neither contacts nor guard ring, so the script sets `units default` again. `load` reads a cell saved by an earlier run, so the script deletes its own cells before it draws (`doc/notes/cells-layout-stale-cells.md`). Magic keeps a head's metal1 as several rectangles, so the script finds a resistor's heads by their contacts, and the generator draws a snake's heads with neither li nor metal. Magic extracts a snake about 3.8 um shorter than its fingers times their length, so R_POR's finger length is set for an extracted 1200 um. R_POR was first drawn alone in a scratch cell and extracted as one resistor with its two terminals before it went into the block. With every gate contacted on one side (`min_allc 0`), the generator's contact pads lie closer than the poly and li spacing at the 0.48 um finger pitch, so the script joins them into one bar of poly, li and metal1. A via4 may not sit over a MIM's top contact, and a MIM must keep 1.34 um from any metal3 but its own plate, even from a strap of the same net (`doc/notes/cells-layout-revision-drc.md`). A bench that uses a listed cell with no layout makes its row "met on the schematic", which fails, so the bench includes the schematics of cascode_bias and termination as fixtures.

## Core

![core](../doc/layout_core.png)

The core (`layout/core.tcl`) places the three drawn blocks and wires them, and is 1251.9 um wide and 283.2 um tall. The ladder sits at its own origin. The gain cells sit on its north edge with their west edge on the ladder's, so each tap input lands on the ladder's tap pin in the same metal; the script stops if one does not. The steering sits 20 um east of both, with its north edge 5 um under the lowest of the gain cells' IB tracks. Each IBk rises in metal4 from the steering's pin and runs west in metal3 into the gain cells' track. The three VSS pins meet on a metal5 strap 10 um south of the blocks, and the two VDD pins on a metal5 path round the west end of the steering and over the gain cells. Port and tap positions are read from the blocks' own .mag labels, so a change of a block moves the wiring with it.

The core is judged by `signoff/core.toml`: DRC, LVS against `build/lvs/core.spice` (the three leaf netlists and `spice/core.spice`), extraction and one row on the core alone (`benches/core_block.sp`: the gain from RFIN to OUT at 770 MHz must span at least 40 dB from VCTRL_MIN to VCTRL_MAX at code 4, with the termination, the coil and the cascode bias as schematic fixtures).

`make extract` writes `build/extracted/core.spice` through `signoff extract` and then `build/extracted/core_merged.spice`, in which `scripts/merge_fingers.tcl` joins the fingers of each transistor into devices of at most 50 fingers (3585 devices become 861). `signoff/noon_ladder.toml` simulates that netlist wherever a bench instantiates the core: the `ac` and `noise` benches of the whole LNA. The benches that the specification judges on transistors (`function`, `p1db`, `stability` and `trim`) use `core_schematic`, the same core from its leaf schematics. One `ac` run at one corner takes about 40 s on the joined netlist against about 9 minutes on Magic's netlist of single fingers.

## Adding a block

A block needs a script `layout/BLOCK.tcl` that writes `build/layout/BLOCK.gds` (and its .mag files), a line `DRAWN += BLOCK` in the Makefile, and `signoff/BLOCK.toml` with the four corners, the block's layout and LVS netlist, and a bench with one row on the block alone. A core that places drawn blocks also needs a prerequisite line such as `build/layout/core.gds: build/layout/ladder.gds`, and its script reads the blocks' .mag files from `build/layout/`.

The generators (MIM, resistor and MOS alike) draw about the origin of the cell being edited, whatever the box, so each device size is drawn once into its own cell and placed with `getcell`. Saving to a path renames the cell to that path, so the script changes into `build/layout` before it writes.
