# Drawn layouts

Each drawn block has a Magic Tcl script here that draws it from the kit's device generators and plain paint, and a configuration `signoff/BLOCK.toml` of kind analog that judges it. `make layout` draws every block into `build/layout/` and signs each one off (DRC, LVS, extraction and the block's own row), and `make layout-png` redraws the pictures in `doc/`. Neither GDS nor extraction output is committed.

## Ladder

![ladder](../doc/layout_ladder.png)

The ladder (`layout/ladder.tcl`) is 407.45 um wide and 118.0 um tall. Two cells come from the cap_mim_m3_1 generator: `ladder_unit`, the 8 um by 8 um unit, and `ladder_plate`, one C_IN plate. The top cell `ladder` places them as instances and carries the wiring in metal3, metal4 and metal5. C_IN lies to the west, the unit array to the east.

The six section capacitors are one array of 21 columns by 9 rows of units inside a ring of dummy units, 253 units in all at a pitch of 11.1 um by 9.6 um, so that every unit has the same neighbours. Each column holds one net pair. Its top plates are joined by a metal4 chain down the middle of the column and its bottom plates by a chain along the generator's contact strip on the east side. The two chains leave at opposite ends through the ring, and each dummy that a chain passes is tied to that chain's net. Sections 1 and 3 send their top plates north and section 2 sends them south, so each tap meets the bottom plates of the next section's series units on the same side. Shunt bottom plates are on VSS, series bottom plates on the tap nearer the input and the C_IN bottom plates on IN.

| Section | Columns, west to east | Series units | Shunt units | Spare slots |
|---|---|---|---|---|
| 1 | P P P S S P P P | 13 (7 and 6) | 54 | 5 |
| 2 | P P S P P P | 8 | 45 | 1 |
| 3 | P P P S P P P | 8 | 53 | 2 |

The series columns sit at the centre of their section. Their centroid lies within 0.05 column of the shunt units' in sections 1 and 3. In section 2 it lies 0.6 column (6.7 um) away, because five shunt columns cannot sit evenly about one series column. Spare slots are dummies at the ends of short columns, next to the ring.

C_IN is set by `c_in_pf` at the top of the script (25.05 pF, the value of the former 188 units at tt). The plates are as tall as the nine unit rows (86.4 um), as few as keep each plate at most 50 um wide, and as wide as the model's area and edge terms need at tt. The script prints the plate count and size, which the C_IN instance in `xschem/ladder.sch` must carry as MF, W and L (today 3 plates of 48.07 um by 86.4 um). LVS fails if the two differ.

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

The gain cells (`layout/gain_cells.tcl`) are 422.24 um wide and 47.61 um tall. Their west edge is the ladder's, so the block sits directly north of the ladder with each tap input over the ladder's tap. From south to north it holds a VSS strap, a band with R_ISO0 to R_ISO3 and the hold-offs, the IBk tracks, one row with every input device and cascode, the VCAS strap, the OUT strap, R_L and the VDD strap.

Each cell is split into legs, which LVS merges. A leg is an input device of 30 fingers of 4/0.15 um with every gate contacted on its south side, and a cascode of the same fingers directly above it with every gate contacted on its north side. The input's drain columns run straight up in metal1 into the cascode's source columns, and a metal1 strap between the two devices joins the middle node of all legs of one cell. Each device has its own p+ guard ring, shared with its neighbours, so the row is tied to the substrate every 15.54 um.

| Group | Legs | Fingers of 4/0.15 um, input and cascode each |
|---|---|---|
| cell 0 | 10 | 300 |
| replica 0 | 1 | 2 |
| cells 1, 2 and 3 | 5 each | 150 each |
| replicas 1, 2 and 3 | 1 each | 1 each |
| dummies | 9 | 2 each, every terminal on VSS |

The row runs west to east as dummy, cell 0, dummy, replica 0, dummy, cell 1, dummy, replica 1 and so on, ending with a dummy after replica 3. A replica is a leg of the cell's own finger, so each cell is exactly 150 replicas in parallel, and every end of a cell and both sides of a replica see a dummy with the same guard ring between. LVS drops the 36 dummy devices as shorted. The generator places the contacts of a one-finger device 0.22 um from its gate and those of a multi-finger device 0.24 um, so the replicas of cells 1 to 3 have slightly smaller drain and source areas than a cell finger.

| Net | Wiring |
|---|---|
| VSS | metal2 band over the input devices, with via1 on every source column and guard ring side, under a metal3 and metal4 plate; bars at both ends down to a metal3 strap along the south edge, which serves the hold-offs |
| D0 to D3 | metal1 only, between each input and its cascode |
| OUT | a metal3 riser from every cascode drain column straight north into the OUT strap (metal3 and metal4), so no metal lies over the cascodes' middle-node columns |
| VCAS | metal2 strap over the cascode gate bars, out to the east edge |
| T0 to T3 | metal2 strap under the gate bars of the cell; the tap rises from the south edge into it |
| IB0 to IB3 | metal3 track from the east edge to the replica, R_ISO and hold-offs that use it; the replica's drain comes down in metal3 through an opening in the VSS plate |
| VDD | metal3 and metal4 strap over the far heads of R_L |

R_ISOk is turned a quarter and lies under the east end of cell k, with its west head rising into the Tk strap. The hold-offs fill the stretches between the R_ISOs from the east, and their own nets (HOLD1_1 and so on) take short tracks beside the IBk tracks. R_L is one generator cell of 12 legs of 5.73/10.5 um over the west end of the OUT strap.

| Port | Layer | Place |
|---|---|---|
| T0, T1, T3 | metal4 | south edge, centred 126.495, 179.79 and 379.59 um from the west edge |
| T2 | metal5 | south edge, centred 290.79 um from the west edge |
| IB0 to IB3 | metal3 | east edge, tracks 0.5 um wide from y = 10.145, 11.245, 12.345 and 13.445 um |
| VCAS | metal2 | east edge, the VCAS strap |
| OUT | metal4 | north edge, centred 85.6 um from the west edge |
| VDD | metal4 | north edge, the VDD strap over R_L |
| VSS | metal4 | south-west corner, the west VSS bar |

Every size stands at the top of the script: the finger (`finger_w`, `finger_l`), the fingers of a leg and of a dummy, the widths of the cells and of the replicas, R_ISO, R_L and a table of the hold-offs with their nets, so that a change of size is a change of one line. The script stops with a message when a width is not a whole number of legs or fingers, when the hold-offs do not fit between the R_ISOs, or when two tap jogs on one layer would cross. The tap positions and layers are read from the labels in `build/layout/ladder.mag`, against the ladder's bounding box. A tap that does not lie over its own cell jogs once along the device band. With cell 0 at 2400 um (replica 16 um) the block grows to 578.6 um and T1 to T3 jog; that drawing passed Magic's full rules and was not taken further, since no schematic has those sizes.

The schematic holds no capacitor in the gain cells, so VCAS is decoupled by the MIM in cascode_bias and, inside the block, only by its 154 fF of wiring to VSS.

## Gain cell results

These figures come from one `signoff run signoff/gain_cells.toml -j 1`, with the row simulated on the extracted gain cells and ladder. The run took 2 min 18 s, and drawing the block takes about 1 s. `make layout`, which draws and signs off the ladder and the gain cells with `-j 2`, took 1 min 41 s.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no errors |
| LVS | match, 28 devices after merging, with the 36 dummy devices dropped |
| Cell current over 150 IBk, worst of cells 0 to 3 (row, 0.9 to 1.1) | tt 1.008, ss_cold 0.995, ss_hot 1.003, ff_hot 1.042 |
| OUT over RFIN at 770 MHz, cell 0 on (printed) | tt 15.94, ss_cold 16.59, ss_hot 14.16, ff_hot 14.30 dB |

The bench (`benches/gain_cells_block.sp`) takes VBN from the ITAIL fixture into a 20/1 diode and feeds one IBk at a time with 100 uA from a pfet_01v8 mirror. R_L is the block's only load on VDD, so the block's supply current, through a 0 V source, is the current of the cell under test, and IBk is measured through a 0 V source too. VCAS comes from the cascode_bias schematic and RFIN is terminated by the termination schematic (both from `make netlist`) with the 32 nH coil, and OUT carries 1 pF for the buffer. With ten mismatch samples at tt the ratio spreads from 0.81 to 1.12 on the layout and from 0.90 to 1.19 on the schematic, which the row does not cover (`doc/notes/cells-replica-mismatch.md`).

Extracted capacitance between nets of the gain cells, from the same run:

| Between | Extracted |
|---|---|
| T0 and OUT | 0.08 fF |
| T1, T2 or T3 and OUT | 0.04 fF each |
| one tap and another | none |
| T0 and VSS | 118 fF |
| T1, T2 or T3 and VSS | 61 fF each |
| Tk and its middle node Dk | 27 fF (T0), 13 fF (T1 to T3) |
| Tk and VCAS | 1.1 fF (T0), 0.5 fF (T1 to T3) |
| a tap and an IBk | 0.75 fF at most (T3 and IB3) |
| VCAS and OUT | 169 fF |
| VCAS and VSS | 154 fF |
| OUT and Dk | 226 fF (D0), 113 fF (D1 to D3) |
| OUT and VSS | 89 fF |

Most of the capacitance between Dk and OUT lies between the cascode's own columns, a drain beside a source 0.25 um apart over 4 um. Taking OUT off a metal2 band over the cascodes into risers over its own columns removed only 20 fF of the 246 fF at D0.

With the extracted gain cells in place of their schematic netlist (which carries wire-load estimates), the `ac` and `noise` benches of the whole LNA, run one corner at a time through `signoff sim` on a scratch copy of `signoff/noon_ladder.toml`, gave the figures below. The other blocks were schematics, and no other bench was run. The noise figure was worked out by `scripts/noise_figure.tcl` from the bench's log alone, because its share report names schematic devices, which the extracted netlist renumbers.

| Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Gain at VCTRL_MIN, 470 MHz | 22.98 (22.1) | 25.67 (25.1) | 18.59 (18.0) | 18.46 (18.1) |
| Gain at VCTRL_MIN, 770 MHz | 22.03 (21.4) | 24.29 (24.1) | 17.73 (17.2) | 17.82 (17.6) |
| Gain at VCTRL_MAX, 770 MHz | -30.32 (-30.4) | -28.18 (-28.0) | -31.59 (-33.2) | -32.47 (-32.6) |
| Worst S11 | -13.16 (-14.0) | -12.13 (-12.7) | -14.07 (-14.8) | -13.86 (-14.6) |
| Noise figure at VCTRL_MIN, 770 MHz | 5.36 (5.80) | 4.38 (4.76) | 7.12 (7.64) | 6.86 (7.16) |

Figures in parentheses are the schematic's, from the project's README. Part of the lower noise figure comes from the netlist and not from the drawing: an input device written as 300 one-finger devices, as Magic extracts it, showed 6 to 8 % less input-referred noise resistance at 15 mA than the same device written with nf = 300 (a scratch bench at tt and ss_hot). The extraction holds no wire resistance either, so the source and drain metal of the cells adds nothing. The noise figure at ss_hot and ff_hot stays over 6 dB.

Four things in this flow were not obvious. Magic's `units microns`, left set after reading the ladder's bounding box, makes the generators draw devices with neither contacts nor guard ring, so the script sets `units default` again. Magic keeps a head's metal1 as several rectangles, so the script finds a resistor's heads by their contacts. A bench that uses a listed cell with no layout makes its row "met on the schematic", which fails, so the bench includes the schematics of cascode_bias and termination as fixtures. With every gate contacted on one side (`min_allc 0`), the generator's contact pads lie closer than the poly and li spacing at the 0.48 um finger pitch, so the script joins them into one bar of poly, li and metal1.

## Adding a block

A block needs a script `layout/BLOCK.tcl` that writes `build/layout/BLOCK.gds` (and its .mag files), a line `DRAWN += BLOCK` in the Makefile, and `signoff/BLOCK.toml` with the four corners, the block's layout and LVS netlist, and a bench with one row on the block alone. A core that places drawn blocks also needs a prerequisite line such as `build/layout/core.gds: build/layout/ladder.gds`, and its script reads the blocks' .mag files from `build/layout/`.

The generators (MIM, resistor and MOS alike) draw about the origin of the cell being edited, whatever the box, so each device size is drawn once into its own cell and placed with `getcell`. Saving to a path renames the cell to that path, so the script changes into `build/layout` before it writes.
