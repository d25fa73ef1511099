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

## Adding a block

A block needs a script `layout/BLOCK.tcl` that writes `build/layout/BLOCK.gds` (and its .mag files), a line `DRAWN += BLOCK` in the Makefile, and `signoff/BLOCK.toml` with the four corners, the block's layout and LVS netlist, and a bench with one row on the block alone. A core that places drawn blocks also needs a prerequisite line such as `build/layout/core.gds: build/layout/ladder.gds`, and its script reads the blocks' .mag files from `build/layout/`.

The generators (MIM, resistor and MOS alike) draw about the origin of the cell being edited, whatever the box, so each device size is drawn once into its own cell and placed with `getcell`. Saving to a path renames the cell to that path, so the script changes into `build/layout` before it writes.
