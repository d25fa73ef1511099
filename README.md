# noon-ladder

noon-ladder is a single-ended variable-gain LNA for the 470 to 770 MHz front end of a one-segment ISDB-T tuner, on SKY130 1.8 V devices. It steers 47 to 54 dB of gain continuously from one control voltage (the span over the corners), and its dB law is trimmed by a 3-bit code so that the tuner's AGC loop sees a constant slope.

The input drives a three-section capacitive ladder. Four cascoded common-source cells, one on each tap, share one load at OUT, and a cascade of differential pairs steers one constant tail current between their gate biases. As VCTRL rises the current moves from the cell on tap 0 to the cell on tap 3, so the gain falls by the ladder's 57 dB. Two stacked pairs at the head hand cell 0 over to cell 1, a small boost pair adds 9 % of the tail to cell 0 near maximum gain, and pairs 2 and 3 see VCTRL through a resistive attenuator of 0.64, which widens their transitions so the law has no plateaus. The hold-off of cell 0 keeps its gate near VSS once later cells carry the tail, so tap-0 signal does not leak to the output at low gain, and a recharge path brings T0 back to its bias when VCTRL jumps from VDD to the head. Cell 1 fades on its own steering tail, with a weak hold-off beyond VCTRL_MAX. The cascode bias clamps VCAS against OUT's DC level, so the cascode of an off cell stays under its threshold wherever OUT sits. A differential pair with one gate at AC ground turns the single-ended output into the differential drive of the mixers. The circuit is the MOS form of the ladder LNA in "A Digital Terrestrial Television 1-segment Tuner for Mobile Appliances" (section 2, figure 4).

```
 RFIN --+-- C_IN -- T0 -- CS1 -- T1 -- CS2 -- T2 -- CS3 -- T3
        |           |     CP1    |     CP2    |     CP3    |
  R_T  ===        cell 0       cell 1       cell 2       cell 3   (cascoded, drains tied)
  coil ===          +------------+-----+------+------------+
       VSS                            OUT -- R_L and pfet load -- VDD
                                       +-- C_B -- buffer -- OUTP/OUTN -- mixer input
 VCTRL, TRIM2..0 -- steering -- IB0..IB3 -- replicas in gain_cells -- gate bias of T0..T3
 ITAIL -- reference diode -- VBN -- steering tail, cascode_bias, buffer tail
```

The ladder, the gain cells and the steering are drawn in Magic and placed as one core, which is extracted whole. The termination, the cascode bias and the buffer stay schematics.

![core](doc/layout_core.png)

## Results

The figures below come from one run of `.ci/run` on a clean clone of this revision's circuits, with an empty HOME and only the shared folder beside it, started on 2026-12-21 at 05:33 UTC (26 minutes on 8 cores). Its `signoff run signoff/noon_ladder.toml` finished at 05:59 UTC and is the run from which [the datasheet](doc/datasheet.md) is generated, at the four corners of the specification. The `ac`, `noise` and `law_fine` rows simulate the extracted core (its Magic extraction with the fingers of each transistor joined), with the termination, cascode bias and buffer as schematics. The rows that the specification judges on transistors (`function`, `p1db`, `trim`) and the project's other rows (`startup`, `cascode_off`, `stability` and the block benches) simulate the schematics, with estimated wire loads. The gain-law rows are the worst of ten mismatch samples at each corner. Rows marked open stand in `signoff/pending`.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Gain at VCTRL_MIN, 470 MHz (`ac`) | at least 13 dB | 24.2 | 26.7 | 20.3 | 19.9 | met, extracted core |
| Gain at VCTRL_MIN, 770 MHz (`ac`) | at least 13 dB | 22.0 | 23.9 | 18.2 | 18.2 | met, extracted core |
| Highest gain from VCTRL_MAX to VDD, 770 MHz (`ac`) | at most -27 dB | -31.8 | -29.8 | -29.9 | -34.6 | met, extracted core |
| Worst S11, 470 to 770 MHz, VSS to VDD (`ac`) | at most -10 dB | -12.0 | -11.5 | -11.9 | -11.9 | met, extracted core |
| Noise figure at VCTRL_MIN, 770 MHz (`noise`) | at most 6 dB | 4.65 | 3.79 | 5.98 | 5.87 | met, extracted core |
| Noise figure at VCTRL_MIN, 770 MHz, at 1.62 / 1.98 V (`noise`) | at most 6 dB | 4.74 / 4.59 | 3.79 / 3.67 | 5.98 / 5.80 | 6.14 / 5.87 | open, extracted core |
| Noise figure, typical (`noise`, stretch) | at most 4.5 dB | 4.65 | | | | stretch, missed |
| Law error after trim (`trim`, 10 samples) | at most 2 dB | 2.89 | 3.64 | 2.96 | 3.53 | open, out of reach |
| Law error before trim (`trim`, 10 samples) | printed | 2.66 | 3.46 | 3.15 | 3.20 | printed |
| Input P1dB at VCTRL_MAX, 770 MHz (`p1db`) | at least -10 dBm | 3.70 | 4.97 | 4.96 | 1.55 | met, schematic |
| Supply current, any VCTRL step (`function`) | at most 22 mA | 21.7 | | | | met, schematic |
| Gain span in a transient (`function`) | at least 40 dB | 53.8 | 52.5 | 47.3 | 51.7 | met, schematic |
| Model against transistors, 17 VCTRL steps at codes 0, 4 and 7 (`model`) | at most 1 dB | 0.68 | 0.53 | 0.99 | 0.75 | met, model beside the schematics |

The law row is held out of reach by the locked limits with three recorded attempts; signoff cannot read the lock's records as files, so its pending row begins with "tool:" (`signoff/pending`). `p1db` steps the input from -25 to +5 dBm and interpolates the 1 dB point between its steps; a figure of exactly 5 would mean that the gain had not moved by 1 dB at +5 dBm. Signoff's own status words read "on the schematic" for the extracted-core rows too, because the termination, cascode bias and buffer stay schematics.

The project's own rows, from the same run:

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Rollett factor K, 10 MHz to 5 GHz (`stability`) | at least 1 | 915 | 869 | 1932 | 1079 |
| \|Delta\| of the two-port (`stability`) | at most 1 | 0.23 | 0.23 | 0.25 | 0.24 |
| Gain from VCTRL_MAX to VDD, ten samples (`ac`) | at most -27 dB | | -29.8 | | |
| Gain change with TRIM pins open (`ac`) | at most 0.1 dB | below 1e-8 | below 1e-8 | below 1e-8 | below 1e-8 |
| Off cascodes' gate overdrive at VCTRL_MAX and VDD (`cascode_off`) | at most -0.15 V | -0.24 | -0.24 | -0.34 | -0.43 |
| Steepest fall over 0.01 VDD against the mean (`law_fine`) | at most 2 | 1.77 | 1.92 | 1.56 | 1.64 |
| Largest rise of the gain with VCTRL, VSS to VDD (`law_fine`) | at most 0.1 dB | 0.103 (open) | 0.135 (open) | 0.021 | 0.011 |
| Gain after a step from VDD to VSS against its settled value (`function`) | at most 1 dB | 0.12 | 0.56 | 0.12 | 0.14 |
| Gain 2 us after a late ITAIL, and after a 10 us ramp, against DC (`startup`) | within 1 dB | 0.00, 0.02 | 0.06, 0.02 | 0.07, 0.07 | 0.09, 0.04 |
| Supply current at those times against DC (`startup`) | within 2 % | 0.2 %, 0.1 % | 0.8 %, 0.1 % | 0.5 %, 0.2 % | 0.5 %, 0.2 % |
| IB0/ITAIL at VCTRL_MIN (`steering`) | at least 0.95 | 1.05 | 0.99 | 0.99 | 1.09 |
| IB1/ITAIL at VCTRL_MIN (`steering`, and ten samples at ss_hot) | at most 0.1 | 0.037 | 0.030 | 0.064 | 0.044 |
| Output mirror error (`steering`) | at most 0.05 | 0.016 | 0.010 | 0.018 | 0.025 |
| Top pair drain-source voltage (`steering`) | at least 0.1 V | 0.43 | 0.37 | 0.41 | 0.50 |
| VR2 monotonic over the eight codes (`steering`) | 1 | 1 | 1 | 1 | 1 |
| Overshoot after a full VCTRL step (`steering_step`) | at most 1.1 | 1.010 | 1.008 | 1.013 | 1.013 |
| Cell current over 150 IBk at one step per cell (`gain_cells`) | 0.9 to 1.1 | 1.00 to 1.00 | 1.01 to 1.03 | 1.02 to 1.04 | 1.00 to 1.03 |
| Least input-device margin above saturation (`gain_cells`) | at least 0.1 V | 0.21 | 0.17 | 0.20 | 0.22 |
| Largest hold-off share of IBk (`gain_cells`, and ten samples at tt) | at most 0.05 | below 1e-5 | below 1e-8 | 0.0043 | 0.0002 |
| Spread of the model's gains of cells 1 to 3 at the full tail (`model`) | at most 1 dB | 0.07 | 0.10 | 0.11 | 0.03 |

The drawn blocks pass their own configurations in the same run: `signoff/ladder.toml`, `signoff/steering.toml`, `signoff/gain_cells.toml` and `signoff/core.toml` each end in SIGNOFF PASS, with no DRC error, an LVS match and their own row met on the extracted block. The noise figure is met at the four corners of the specification, 0.02 dB inside its limit at ss_hot. At both ends of the supply range it misses at ff with 1.62 V and 85 C, where it reads 6.14 dB, and that row stands in `signoff/pending` (doc/notes/noise-figure-ss-hot.md). The crossed corners (slow and cold with low passives, slow and hot with high passives, fast and hot at 1.62 V and the others) were run again outside CI (doc/notes/crossed-corners.md), and two misses stand in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC at 0 V through the external coil |
| OUTP, OUTN | output | differential output into the mixer input |
| VCTRL | input | gain control, ratiometric: 0.40 VDD gives the highest gain, 0.80 VDD the lowest |
| TRIM2..TRIM0 | input | static law trim code, CMOS levels; open pins give code 4 |
| ITAIL | input | 100 uA reference current sunk by the IP |
| VDD, VSS | supply | 1.62 to 1.98 V, -30 to 85 C |

## Blocks

Leaf cells are xschem schematics in `xschem/`, netlisted into `build/netlist/` (with estimated wire loads) and `build/lvs/` (without them). The core, the whole LNA and the bench fixtures are SPICE in `spice/`. The drawn blocks have one Magic Tcl script each in `layout/`, described in `layout/README.md`.

| Block | Contents | Drawn |
|---|---|---|
| termination | 58 ohm of res_high_po in eight parallel legs: cell 0's input conductance and the coil's loss already load the pin, so the input presents 50 ohm at VCTRL_MIN at tt | no |
| ladder | C_IN of 80 pF as ten plates, and three series-shunt sections of 8 um cap_mim_m3_1 units (steps of 16.3, 22.2 and 19.0 dB) | yes |
| gain_cells | four cascoded nfet_01v8 cells (cell 0 of 1404 um, cells 1 to 3 of 600 um), 1/150 replicas, R_ISO, a difference-gated hold-off on cell 0 and a weak one on cell 1, a power-on path that charges C_IN through cell 0, a path that recharges T0 from VDD after a hold, R_L of 110 ohm beside a pfet_01v8_lvt load | yes |
| steering | reference diode and a low-voltage tail, two stacked head pairs, a boost pair, pairs 2 and 3 behind a 0.64 attenuator, pfet_01v8 output mirrors with lvt follower level shifts, a 250-unit res_high_po divider, the trim tree and weak pulls | yes |
| core | the ladder, the gain cells and the steering, placed and wired (`spice/core.spice`, `layout/core.tcl`) | yes |
| cascode_bias | diode-connected cell replica that sets VCAS, a clamp that holds VCAS about 0.2 V under an off cascode's threshold above OUT's DC level, 40 pF of decoupling | no |
| buffer | resistively loaded nfet pair (480 um) with C_B coupling, 4.0 mA tail from VBN | no |
| noon_ladder | the core, the undrawn blocks and the 16 nH input coil of Q 15 (`spice/noon_ladder.spice`) | |

The external coil resonates the input capacitance near 600 MHz. The mixer-input fixture (`spice/mixer_input.spice`) presents two nfet transconductor pairs, as the I and Q mixers will.

## Use

| Command | What it does |
|---|---|
| `make netlist` | netlists every leaf cell and the core |
| `make test` | the project's own tests (trim program, noise-figure arithmetic with its ngspice known answer, known-answer runs of the figures that the benches compute, each deck in plain ngspice on known circuits, law calculation, trim bench parsing, finger merge, model fits, the model's Icarus testbench, the check of `make model`'s logs, AGC result parsing and the AGC loop on the model's hand-written parameters, datasheet inputs); the last line reads `N passed, N failed` |
| `make draw` | draws the ladder, the steering, the gain cells and the core into `build/layout/` |
| `make extract` | extracts the core and joins the fingers of its transistors (`build/extracted/core_merged.spice`) |
| `make layout` | draws, extracts and signs off every drawn block with its own configuration (DRC, LVS, extraction, its row) |
| `make layout-png` | redraws the layout pictures in `doc/` from the GDS with KLayout (generated files) |
| `make bench CORNER=tt` | every bench of the whole LNA at one corner, through `signoff sim`; `CORNER=ss TEMP=-30` is slow and cold, `CORNER=ss TEMP=85` slow and hot, `CORNER=ff` fast and hot. Every bench runs, and the last line lists those with a missed row or a failed run, which makes the target fail |
| `make bench-ac CORNER=tt` | one bench at one corner |
| `make trim GAINS=file` | prints the trim code for a part from three measured gains |
| `make law` | the gain-law calculation behind the switch points and the trim (doc/notes/law-calculation.md) |
| `make model` | the `model` bench at the four corners side by side: block runs, the model's parameters, the model in Icarus beside the whole LNA; the parameter files go to `build/model/CORNER/params.txt` |
| `make agc` | closes the tuner's AGC loop around the model with a -30 dBm blocker at every corner and at codes 0 and 7, and prints the settling times (`build/agc/agc_table.md`); it reads the parameter files of the last `signoff run`, or those of `make model` with `MODEL_DIR=build/model` |
| `make check` | the tests, then `signoff run` on `signoff/noon_ladder.toml`, then the pending list |
| `make datasheet` | writes [doc/datasheet.md](doc/datasheet.md) and its plots in `doc/plots/` (generated files) from the last `signoff run` of `signoff/noon_ladder.toml`, `signoff/pending` and the AGC table of `make agc`, with gnuplot; it starts no simulation, and fails on a missing or unreadable input |

The test command of the project is `make test`. CI (`.ci/run`) runs it, then draws and extracts, then `signoff run` on every configuration in `signoff/`, then `make agc datasheet` on that run.

A gains file for `make trim` holds the code that the part was measured at and three gains, VCTRL as a fraction of VDD and the gain in dB:

```
code 4
0.50 9.50
0.60 -0.70
0.70 -11.20
```

The program prints the code that best straightens the law. It stops with a message and a non-zero exit on a missing, empty or malformed file: VCTRL points other than the tester's 0.50, 0.60 and 0.70, a law that does not fall with VCTRL, a gain outside -60 to +40 dB, a code that is not plain decimal 0 to 7, a word where a number belongs.

## Sign-off

The project is signed off by `signoff`, a command that this project needs on the machine and does not contain. `signoff run signoff/noon_ladder.toml` runs every bench at the four corners of the specification (tt, ss_cold, ss_hot, ff_hot), with ten mismatch samples for the gain law and for the project's mismatch rows, and holds each figure to the locked limits in `signoff/noon_ladder.limits.toml`. `signoff/core.toml`, `signoff/ladder.toml`, `signoff/gain_cells.toml` and `signoff/steering.toml` judge the drawn blocks. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason, which CI prints.

The planted faults are a termination drawn with two legs instead of eight (caught by the S11 row of `signoff/noon_ladder.toml`, -3.99 dB at worst in the same check), a replica of cell 2 drawn 6 um wide instead of 4 um, so that the cell runs at 100 times its steering current instead of 150 (caught by the `cells_matched` row on the model's fitted cell gains, which read up to 3.01 dB apart at ff_hot against 1 dB, and outside the limit at three of the four corners, in the faults check of the sign-off run of 2026-12-21 05:59 UTC), and a missing via on the ladder's T2 tap (caught by LVS in `signoff/ladder.toml`). Each is a patch in `tests/faults/`. The IP holds no clocked logic (TRIM is a static code decoded by transmission gates), so it has no logic bench, flow or logic fault.

Tools needed: ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog 13 or later, signoff, tclsh 8.6 with tcltest and tcllib, GNU make, gnuplot, and the SKY130 kit (sky130A) under `$PDK_ROOT`.

## Model

`model/` holds a real-number SystemVerilog model of the whole LNA at 770 MHz, one module a block, for records too long for transistors (the AGC loop). The steering (`steering.sv`) passes the tail down a stack of logistic pairs, s = 1 / (1 + exp(-(VCTRL - VR) / w)), with two head pairs, a boost into cell 0 and the trim code moving pair 2 by a fixed step. Each cell (`gain_cell.sv`) has the gain A = off + c g (j feed - g) / (g + j pole) from its tap to OUT, where g is the EKV interpolation of its current. The feedforward term stands for the input device's gate-drain capacitance, which passes more than its gm below a few uA and turns the cell's phase through about 135 degrees. The hold-offs of cells 0 and 1 take the cell's current once IB3 outweighs the blocking current; cell 1's takes 0.2 uA at most, so the bench characterises it with 0.1 uA held. The ladder (`ladder.sv`) and the buffer (`buffer.sv`) are complex ratios, and the top (`noon_ladder_model.sv`) sums tap times cell gain, then carries the noise figure (the front referred to the source, the cells in proportion to their gains, the output stages) and the input compression from cell 0's gain against its swing at T0.

Every parameter comes from block runs that the `model` bench (`scripts/model_bench.tcl`, fits in `scripts/model_fit.tcl`) makes at the corner through signoff: the steering against VCTRL at each code into the cells' replicas, each cell's complex gain at eight currents, the hold-offs against the blocking current, each tap over RFIN with the tail in its own cell, the buffer, the noise contributions at 0.45 VDD and cell 0's gain at twelve T0 amplitudes. The bench writes `params.txt` in its run folder, runs the model in Icarus at the 17 VCTRL steps and codes 0, 4 and 7, runs the whole LNA's schematics at the same points, and prints the largest difference as `gain_error_db`. `doc/notes/model-agreement.md` has the fits that failed on the way.

| Corner | Largest gain difference (dB) | Noise figure at VCTRL_MIN, model / transistors (dB) | P1dB at VCTRL_MAX, model / transistors (dBm) |
|---|---|---|---|
| tt | 0.68 | 4.43 / 4.57 | 4.27 / 3.70 |
| ss_cold | 0.53 | 3.72 / 3.70 | 4.99 / 4.97 |
| ss_hot | 0.99 | 5.94 / 5.88 | 3.42 / 4.96 |
| ff_hot | 0.75 | 5.54 / 5.78 | 1.46 / 1.55 |

These are from the sign-off run of 2026-12-21 05:59 UTC, with the transistor figures on schematics at code 4. The gain difference at ss_hot is 0.99 dB, just inside its limit, and comes from the top of the law, where cell 1 now fades on its own tail. The model's noise and compression figures are printed beside the transistors and gate nothing. `model/model_tb.sv` is the model's self-checking testbench on hand-written parameters in `tests/cases/`, which `make test` runs: a code step moves pair 2 by the trim step, a VCTRL step moves the gain by a single pair's slope, both ways, and any unknown output, missing or garbled parameter file fails.

## AGC loop

The tuner holds the level at the mixer input with a detector and an integrator that sets VCTRL, as in "A Digital Terrestrial Television 1-segment Tuner for Mobile Appliances" (sections 2 and 4). `model/agc_loop.sv` closes that loop around the real-number model in Icarus Verilog. A -30 dBm blocker and a -80 dBm wanted signal reach RFIN. A logarithmic detector reads the level of OUTP - OUTN through one pole, and the integrator moves VCTRL in proportion to the level above the target. The integrator runs from VDD and stays between 0 V and VDD, and it drives the VCTRL pin through 1 kohm. It starts at 0 V, as after power-up, so it must climb to 0.40 VDD before the gain moves. The blocker takes the model's large-signal gain and the wanted signal its small-signal gain. The mixer is not modelled, so the detector reads its input. Levels are in dBm into 50 ohm at RFIN and at the mixer input, so the model's voltage gain adds to the level at RFIN.

| Constant | Value | Source |
|---|---|---|
| Blocker at RFIN | -30 dBm | the article, section 1.2 |
| Wanted signal at RFIN | -80 dBm | inside the -96 to -20 dBm of the article's section 1.4 |
| Target level at the mixer input | -47 dBm | derived: the largest wanted signal (-20 dBm, section 1.4) at the specification's lowest gain (-27 dB) |
| Detector time constant | 2 us | derived: attenuates the 1 MHz line of a detector behind the mixer at the 500 kHz IF (section 1.1) 12.6 times |
| Integrator rate | 1412 V/s per dB | derived: a loop time constant of 10 us, five detector time constants, at the nominal law of 51 dB over 0.40 VDD at 1.8 V |
| VCTRL drive | 1 kohm, 0.5 pF at the pin, 260 kohm to 0.62 VDD | the benches' control source, and the steering's control attenuator behind the pin |

A run takes 15000 steps of 20 ns. It has settled when the level at the mixer input stays within 1 dB of the target over the last 100 us, and its settling time is the end of the last step outside that band. Each run prints one line, for example:

```
agc corner=tt code=0 settled=1 settling_us=39.42 final_vctrl_v=1.2273 final_gain_db=-17.10 output_dbm=-47.00
```

A run that does not settle prints `settled=0 settling_us=none` and stops with a FATAL message. `scripts/agc.tcl` compiles the loop once, runs every corner at codes 0 and 7, and writes the table below into `build/agc/agc_table.md` (generated). It fails on a missing parameter file (naming `signoff run` and `make model`, which write them), a loop that does not settle, an output line that does not parse, or a failed run. `-params FOLDER` reads the corners from another folder, and `-file PARAMS` runs the two codes on one parameter file.

The table below comes from `make agc` of 2026-12-21 06:00 UTC in the same CI run, on the parameter files of its sign-off run (`build/signoff/noon_ladder/spec/model`), so every figure is the model's.

| Corner | Code | Settling time (us) | Final VCTRL (V) | Final gain (dB) | Output level (dBm) |
|---|---|---|---|---|---|
| tt | 0 | 39.42 | 1.2273 | -17.10 | -47.00 |
| tt | 7 | 39.44 | 1.2586 | -17.10 | -47.00 |
| ss_cold | 0 | 33.18 | 1.1205 | -17.46 | -47.00 |
| ss_cold | 7 | 33.08 | 1.1476 | -17.46 | -47.00 |
| ss_hot | 0 | 41.26 | 1.1057 | -16.67 | -47.00 |
| ss_hot | 7 | 42.96 | 1.1388 | -16.67 | -47.00 |
| ff_hot | 0 | 47.88 | 1.3106 | -16.67 | -47.00 |
| ff_hot | 7 | 48.96 | 1.3492 | -16.67 | -47.00 |

The loop settles within 33 to 49 us at every corner and both codes, most of which is the climb from 0 V to VCTRL_MIN before the gain moves. The final gain differs between corners because RFIN sits at a slightly different share of the source EMF.
