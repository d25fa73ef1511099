# Noise figure above 6 dB at ss_hot

The first integration of the whole LNA gave a noise figure of 6.53 dB at tt (`noise` bench, schematic), against the 6 dB limit and the 4.5 dB stretch bar. The steering was a scratch stand-in (logistic currents into pfet mirrors) while its schematic was being drawn, so these figures come from that integration and not from the final netlist.

## Cause

The per-device noise of the `noise` bench at 770 MHz (ngspice `noise` with a summary, squared densities) showed the shares of the output noise at ss_hot as: cell 0 input device 39 %, termination 30 %, cell 1 input device 10 %, buffer pair 12 %, R_L 3 %. Cell 0 alone is 1.3 times the termination, where the budget had 0.7. Its gm is 0.13 S at 600 um instead of the planned 0.2 S, and the kit's short-channel noise and flicker terms (flicker is still 20 % of the channel noise at 770 MHz) raise its share further. Cell 1, at about 18 % of the tail at VCTRL_MIN, adds noise that the ladder does not attenuate.

## Attempts

| attempt | change | NF tt (dB) | NF ss_hot (dB) | side effect |
|---|---|---|---|---|
| 1 | cell 0 input and cascode 600 um | 6.53 | not run | none |
| 2 | cell 0 1200 um (replica 8 um) | 5.97 | 7.61 | S11 -13.9 dB at tt |
| 3 | cell 0 1800 um | 5.86 | 7.54 | S11 -11.2 dB at tt |
| 4 | cell 0 1200 um, cell 1 150 um | 5.96 | not run | none |
| 5 | cell 0 1200 um, buffer loads doubled | 5.94 | 7.54 | gain_min_770 -26.3 dB at tt, a miss |

Attempt 2 is kept. Width beyond 1200 um buys little noise for much input capacitance, a narrower cell 1 does not lower its noise at the same current, and a hotter buffer costs the minimum-gain row. The row stays open at ss_hot. The levers left are the current of cell 0 (the supply limit leaves about 1.5 mA), a smaller share for cell 1 at VCTRL_MIN (which costs law error), and a cell 0 whose gm/Id is higher at the same current.

## Second cut

The figures in this section come from schematic netlists (estimated wire loads, no extracted layout). Except where a row says otherwise they are taken with VCTRL at VSS, where today's steering gives cell 0 the whole 150 x 100 uA (the `noise_vss` scratch bench, a copy of `benches/noise.sp` with the control fraction at 0), with C_IN at 120 pF (940 units of the 8 um MIM in a scratch copy of the ladder netlist) and with the 32 nH coil. Each run folder named below is under `build/signoff/noise/` and was made by `signoff sim` on a scratch copy of `signoff/noon_ladder.toml`. Noise parts are parts of F - 1, summed per instance from the bench's `noise_contributions.txt` at code 4.

### Where the noise came from

| part of F - 1 at ss_hot | first cut (O_noise_vss_ss_hot) | kept design (F4_noise_vss_ss_hot) |
|---|---|---|
| termination | 1.41 | 1.41 |
| cell 0 input device | 1.82 | 1.34 |
| buffer pair | 0.42 | 0.21 |
| buffer loads | 0.16 | 0.12 |
| R_L | 0.12 | 0.04 |
| pfet load and its 31 ohm degeneration | | 0.07 |
| the rest (coil loss, R_ISO0, cascode 0, replica 0, steering) | 0.09 | 0.08 |
| F | 5.00 (7.00 dB) | 4.27 (6.30 dB) |

Four limits act together. The termination alone is 1.41 at ss_hot (44 ohm at res low, and 85 C over the 290 K reference), and because every other element at RFIN is in shunt, RFIN reaches at most 0.464 of the source EMF, so every later term carries (1 + 50/R_T)^2, about 4.6. Cell 0 is held at 15 mA by the supply limit. Its width is held by S11 at ss_cold, because with the 32 nH coil the input capacitance at VCTRL_MIN grows with both the width of cell 0 and C_IN (the pin sees more of T0 through a larger C_IN). The gain at VCTRL_MAX at ss_cold, where the cells have the most gm and both resistive loads are at res high, holds the product of the gain ahead of the buffer and the gain of the buffer, so gain moved ahead of the buffer has to be taken out of the buffer.

Note that the kit's nfet_01v8 model puts fixed 50 ohm body resistors (rbpb, rbpd, rbps, rbdb, rbsb) in every instance whatever its width, and their noise was about 7 % of the input device's noise at 1200 um. Cell 0's input device is therefore drawn as six copies (mult = 6), which gives each copy its own body network, as the drawn device will have. The copies keep one instance name so that the `gain_cells` bench still reads the whole device.

### Attempts

| attempt | change | calculated, ss_hot | tt | ss_cold | ss_hot | ff_hot | runs |
|---|---|---|---|---|---|---|---|
| first cut | 1200 um, C_IN 24 pF | | 5.47 | 4.49 | 7.00 | 6.80 | O_noise_vss_* |
| 6 | C_IN 120 pF, cell 0 1404 um as six copies of 234 um, replica 9.36 um | 6.4 dB | 5.01 | 4.15 | 6.37 | 6.33 | A6_noise_vss_*, A6_ac_ss_cold |
| 7 | attempt 6, R_L 110 ohm beside a 7.5 mA pfet load, buffer at 4.0 mA with a 480 um pair and 44 ohm loads | 6.3 dB | 4.96 | 4.05 | 6.30 | 6.22 | F4_noise_vss_*, F4_ac_* |
| 8 | attempt 7 with cell 0 at 1800 um and the coil at 20 nH | 6.15 dB | 4.88 | 4.26 | 6.21 | 6.08 | A8_noise_vss_* (coil_nh = 20), A8_ac_ss_cold |

Attempt 6 was calculated from the first cut's parts. T0 moves from 0.87 to 0.97 of RFIN, which scales every part after the termination by 0.81. RFIN falls from 0.450 to 0.437 of the EMF because the pin sees more capacitance, which costs 6 %. The wider device and the six copies each take about 7 % off the input device's noise. Cell 0 was expected at about 1.3 and the back end at about 0.6. The run gave cell 0 1.34 and the back end 0.51, but the gain at VCTRL_MAX rose with the tap ratio to -27.27 dB at ss_cold, only 0.27 dB inside its limit, and S11 at ss_cold fell to -10.56 dB.

Attempt 7 moves gain from the buffer to OUT. A pfet load carries half of the cell current, so R_L can double within the same headroom, and the buffer gain is lowered until the gain at VCTRL_MAX is back near -28.7 dB at ss_cold. With the gain ahead of the buffer about 2.5 dB higher, the pair's part falls with the square of that gain and the loads' part with its first power, and the load of OUT was expected to add about 0.06 for the pfet. The calculation gave 6.3 dB. A bare pfet_01v8 load cost 0.16 because its headroom leaves it a small overdrive. The kept load is a pfet_01v8_lvt at L = 0.35 um with 31 ohm of res_high_po in its source, whose noise is set by the resistor, and the lvt device leaves room for the bias copies at ss_cold. The run gave 6.30 dB with the gain at VCTRL_MAX at -28.81 dB (ss_cold) and S11 at -10.74 dB (ss_cold).

Attempt 8 was calculated from attempt 7 with the input device's noise falling as W^-0.47 (measured between 1200 and 2400 um at 15 mA), so cell 0 at 1800 um was expected near 1.20. With a 20 nH coil the input resonates at 544 MHz with cell 0 on and at 656 MHz with it off (4.28 and 2.94 pF at tt). S11 holds at -11.64 dB (ss_cold) and stays at -10.97 dB or better at every corner with the coil at 18 and at 22 nH, over every VCTRL step including cell 0 off (A8L18_ac_*, A8L22_ac_*). The run gave 6.21 dB at ss_hot. It is not kept because the coil value is set in `spice/noon_ladder.spice` and `benches/gain_cells.sp`. With the 32 nH coil, 1800 um breaks S11 at ss_cold (-9.23 dB, A8_probe32_ss_cold).

Attempt 7 is kept. On the `noise` bench itself (VCTRL_MIN with today's steering, cell 1 at 2.3 mA, C_IN 120 pF) it reads 5.26, 4.29, 6.88 and 6.58 dB at tt, ss_cold, ss_hot and ff_hot (F4_noise_*). With the ladder as committed (C_IN 24 pF) the same cells read 5.57, 4.54, 7.33 and 7.00 dB (B2_noise_*).

### Input capacitance and the coil

With the 32 nH coil the kept design's input resonates at 463 MHz with cell 0 on and at 550 MHz with it off (3.70 and 2.62 pF at tt, res_final), against 508 and 590 MHz in the first cut. A coil near 22 nH would put the two states either side of 600 MHz.

The schematic has no bottom-plate capacitance under C_IN. The kit's extraction rules give metal3 12.37 aF/um2 to substrate and 40.99 aF/um of perimeter, so 120 pF drawn as a few plates adds about 0.8 pF at the input whichever plate faces the substrate, because T0 follows RFIN at 770 MHz. With 0.8 pF added at IN and the 32 nH coil, S11 reads -8.61 dB at ss_cold and -10.08 dB at ss_hot (BP_ac_*), and the noise figure at ss_hot with VCTRL at VSS reads 6.38 dB (BP_nvss_ss_hot). With the coil at 18 nH, S11 is -11.57 dB or better at the four corners and stays at -10.84 dB or better with the coil at 16.2 and 19.8 nH (BP18_ac_*, BP16p2_ac_*, BP19p8_ac_*), and the noise figure at ss_hot reads 6.32 dB (BP18_nvss_*). The extracted core will therefore need the coil near 18 nH, or a narrower cell 0, to hold S11.

### Why the row stays above 6 dB

F - 1 must be at most 2.98 for 6 dB, and the termination takes 1.41 of it at ss_hot. The kept design leaves 1.86 for the rest, 0.29 over. Cell 0 needs 15 mA and a width that S11 allows, and at 1404 um and 0.187 S it is 1.34 of that. Its part would fall to about 1.25 with the 16.5 mA that the steering's head stage is to give (calculated from gm, not simulated), and to 1.23 at 1800 um with the coil retuned (attempt 8). The back end is 0.45, held there by the gain at VCTRL_MAX at ss_cold. Between ss_cold and ss_hot the two resistive loads lose about 2.5 dB each to the resistor corners, so the hot corner runs with about 5 dB less gain than the cold corner that sets the limit. The head stage and the retuned coil together would bring ss_hot to about 6.1 dB. The termination, R_T's ceiling on the signal at RFIN, the 16.5 mA of cell current within the 22 mA supply limit and S11 leave no lever that reaches 6 dB at ss_hot on this topology.

### On the extracted core

With the redesigned steering at VCTRL_MIN (cell 0 at about 15 mA and cell 1 at about 0.9 mA at ss_hot, head boost included), C_IN at 80 pF rather than 120 pF (T0 at 0.95 of RFIN, which keeps the function bench's supply current at tt to 21.6 mA against 22 mA, because a larger C_IN holds cell 0's current up after each VCTRL step), the coil at 18 nH for the extracted input capacitance, and the core extracted, the `noise` bench reads 5.04 dB at tt, 4.12 dB at ss_cold, 6.45 dB at ss_hot and 6.36 dB at ff_hot (the final CI sign-off run). The row stays open at the two hot corners, 0.45 dB over, for the reasons above.

### The input's real part

With R_T at 50 ohm, cell 0's input conductance and the coil's loss (2.5 mS at tt at 770 MHz on the schematic, 2.8 mS on the extracted core) left the input's real part near 44 ohm at maximum gain, and near 40 ohm at ss_hot, so every term after the termination carried |1 + Rs Yin|^2 of about 4.5 to 5 rather than 4. The termination is now 8 legs of 6.93 um (58 ohm at tt), which makes the input 50 ohm at VCTRL_MIN at tt on the extracted core, and the coil is 16 nH, which centres S11 on the extracted core's larger input capacitance (the C_IN bottom plate adds about 1 pF at RFIN). The termination's own part falls as 1/R_T, and the rest by about 0.85.

| step | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|
| extracted core as landed, R_T 50 ohm, coil 18 nH | 5.04 | 4.12 | 6.45 | 6.36 | the previous sign-off run |
| R_T 57.5 ohm, coil 19 nH | 4.67 | | 6.02 | 5.93 | scratch `signoff sim ... noise` runs |
| coil 16 nH | | | 6.00 | 5.92 | scratch `noisex` runs, coil swept 15 to 17 nH |
| gain cells of this revision (R_ISO0 1.3 kohm, T0 recharge), VCAS clamp, 20 pF on VCAS | 4.66 | 3.79 | 6.00 | 5.89 | `signoff sim ... noise` at each corner |
| 40 pF on VCAS | | | 5.98 | | `signoff sim ... noise --corner ss_hot` |

Levers measured and not taken:

- R_L 1.3 times larger with the pfet load's share raised to hold OUT, and a larger tap-3 attenuation: -0.014 dB at ss_hot on the schematic. OUT carries about 3.5 pF of drain capacitance (59 ohm at 770 MHz), so R_L sets little of the gain ahead of the buffer there.
- C_IN at 128 pF (T0 at 0.97 of RFIN): -0.05 dB at ss_hot on the schematic, but T0's recharge after a hold at VDD is 1.6 times slower, and the recovery row at ss_cold does not hold.
- R_PS and R_PSD doubled to quiet the pfet load: no change at ss_hot once OUT moved.
- R_ISO0 at 2.3 kohm rather than 1.3 kohm: about -0.045 dB, but the recovery from VDD misses at ss_cold (doc/notes/cells-holdoff-recovery.md).

The row is met at the four corners of the specification on the extracted core, 0.02 dB inside its limit at ss_hot. The margin of 0.2 dB that was aimed at is not reached with these levers. The parasitics of the present core layout (264 fF from D0 to OUT, the C_IN bottom plate at RFIN) cost about 0.13 dB at ss_hot against the schematic.

## At both ends of the supply

The row `noise_figure_supply` runs the `noise` bench at 1.62 and 1.98 V with each corner's process, temperature and passives. On the extracted core (`signoff sim signoff/noon_ladder.toml noise` at each corner, 2026-12-21) it reads:

| Corner | 1.62 V (dB) | 1.98 V (dB) |
|---|---|---|
| tt (25 C) | 4.74 | 4.59 |
| ss_cold | 3.79 | 3.67 |
| ss_hot | 5.98 | 5.80 |
| ff_hot | 6.14 | 5.87 |

Fast transistors at 1.62 V and 85 C miss the limit by 0.14 dB, and the row stands in `signoff/pending`. Two effects of the low supply add up there, measured on the schematic at ff and 85 C:

- The steering gives cell 0 15.2 mA instead of 17.0 mA. The tail delivers 5 % less, because the copy of the reference that feeds the tail's diode and the tail device itself see less drain voltage, and VCTRL_MIN lies 22 mV instead of 27 mV below VR1A while the pairs' transition width follows temperature, so the head passes 94 % of the tail to IB0 instead of 96 % and 6.0 uA instead of 4.4 uA to cell 1.
- OUT sits at 0.83 V instead of 1.12 V. There the fast input and cascode devices of cell 0 each show 23 mS of output conductance (9 and 10 mS at ss_hot), so the gain from T0 to OUT is 7.7 against 8.8 at 1.98 V and 9.4 at ss_hot, and the buffer's part grows with the inverse square of that gain.

From 1.98 to 1.62 V the parts of F - 1 grow by 0.08 for cell 0's input device, 0.10 for the buffer pair and the loads (R_L and the buffer's), 0.03 for cell 1's input device and 0.01 for the rest.

Three attempts at the cause, each calculated from these parts and run at ff, 1.62 V and 85 C on scratch netlists, none kept. The design itself reads 6.015 dB there on the schematic and 6.136 dB on the extracted core.

| attempt | change | schematic (dB) | extracted core (dB) | why not kept |
|---|---|---|---|---|
| 1 | tail 88 um instead of 80 um, so that IB0 at 1.62 V equals its 1.98 V value (calculated about -0.09 dB) | 5.949 | 6.062 (IB0 mirror 9 % wider) | misses, and puts about 1.5 mA more into cell 0 at tt, where the supply current is 21.7 mA against 22 mA |
| 2 | VR1A, VR1B and VR0 one divider unit higher, t0 kept (IB1 4.9 uA) | 5.992 | 6.038 with IB0 as in attempt 1 and the IB1 mirror at 45 % of its width | misses even as that bound, and moves the head of the law |
| 3 | 2 mA of OUT's current from an ideal source (OUT 0.96 V); cell 0's cascode at L 0.25 um | 5.987; 6.058 | | misses; with 4 mA the pfet load leaves saturation (6.010 dB) |

The best figure is therefore the design's own, 6.14 dB. R_T at 64 ohm reads 5.852 dB on the extracted core but leaves the input above 50 ohm at VCTRL_MIN at tt and S11 at -9.83 dB at ss_cold with the coil 10 % low, so it is not taken.
