# noon-ladder

noon-ladder is a single-ended variable-gain LNA for the 470 to 770 MHz front end of a one-segment ISDB-T tuner, on SKY130 1.8 V devices. It steers 40 dB of gain continuously from one control voltage, and its dB law is trimmed flat by a 3-bit code so that the tuner's AGC loop sees a constant slope.

The input drives a three-section capacitive ladder. Four cascoded common-source cells, one on each tap, share one resistive load, and a cascade of three differential pairs steers one constant tail current between their gate biases. As VCTRL rises the current moves from the cell on tap 0 to the cell on tap 3, so the gain falls smoothly by the ladder's 52 dB. The off cells' gates are held near VSS, so tap-0 signal does not leak to the output at low gain. A differential pair with one gate at AC ground turns the single-ended output into the differential drive of the mixers. The circuit is the MOS form of the ladder LNA in "A Digital Terrestrial Television 1-segment Tuner for Mobile Appliances" (section 2, figure 4).

```
 RFIN --+-- C_IN -- T0 -- CS1 -- T1 -- CS2 -- T2 -- CS3 -- T3
        |           |     CP1    |     CP2    |     CP3    |
  R_T  ===        cell 0       cell 1       cell 2       cell 3   (cascoded, drains tied)
  coil ===          +------------+-----+------+------------+
       VSS                            OUT -- R_L -- VDD
                                       +-- C_B -- buffer -- OUTP/OUTN -- mixer input
 VCTRL, TRIM2..0 -- steering -- IB0..IB3 -- replicas in gain_cells -- gate bias of T0..T3
 ITAIL -- reference diode -- VBN -- steering tail, cascode_bias, buffer tail
```

## Results

Every figure below comes from one `signoff run signoff/noon_ladder.toml` of the schematic netlists (estimated wire loads, no extracted layout) at the four corners of the specification. The gain-law rows are the worst of ten mismatch samples at each corner. Rows marked open stand in `signoff/pending`.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Gain at VCTRL_MIN, 470 MHz (`ac`) | at least 13 dB | 22.1 | 25.1 | 18.0 | 18.1 | met, schematic |
| Gain at VCTRL_MIN, 770 MHz (`ac`) | at least 13 dB | 21.4 | 24.1 | 17.2 | 17.6 | met, schematic |
| Gain at VCTRL_MAX, 770 MHz (`ac`) | at most -27 dB | -30.4 | -28.0 | -33.2 | -32.6 | met, schematic |
| Worst S11, 470 to 770 MHz, every VCTRL step (`ac`) | at most -10 dB | -14.0 | -12.7 | -14.8 | -14.6 | met, schematic |
| Noise figure at VCTRL_MIN, 770 MHz (`noise`) | at most 6 dB | 5.80 | 4.76 | 7.64 | 7.16 | open |
| Noise figure, typical (`noise`, stretch) | at most 4.5 dB | 5.80 | | | | stretch, missed |
| Law error after trim (`trim`, 10 samples) | at most 2 dB | 3.96 | 4.01 | 2.87 | 3.67 | open |
| Law error before trim (`trim`, 10 samples) | printed | 3.97 | 3.85 | 3.04 | 4.09 | printed |
| Input P1dB at VCTRL_MAX, 770 MHz (`p1db`) | at least -10 dBm | above 5 | above 5 | above 5 | 4.0 | met, schematic |
| Supply current, any VCTRL step (`function`) | at most 22 mA | 20.6 | | | | met, schematic |
| Gain span in a transient (`function`) | at least 40 dB | 52.1 | 49.1 | 51.0 | 50.6 | met, schematic |
| Model against transistors (`model`) | at most 1 dB | | | | | open, no model yet |

The project's own rows, from the same run:

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Rollett factor K, 10 MHz to 5 GHz (`stability`) | at least 1 | 873 | 837 | 1954 | 1017 |
| \|Delta\| of the two-port (`stability`) | at most 1 | 0.17 | 0.20 | 0.17 | 0.15 |
| IB2/ITAIL at VCTRL_MAX, worst code (`steering`) | at most 0.01 | 0.0016 | 0.0010 | 0.0081 | 0.0028 |
| VR2 monotonic over the eight codes (`steering`) | 1 | 1 | 1 | 1 | 1 |
| Gain change with TRIM pins open (`ac`) | at most 0.1 dB | below 1e-6 | below 1e-6 | below 1e-6 | below 1e-6 |
| Cell current over 150 IBk, cells 0 to 3 (`gain_cells`) | 0.9 to 1.1 | 1.00 to 1.01 | 1.02 to 1.03 | 1.02 to 1.04 | 1.00 to 1.03 |
| Least input-device margin above saturation (`gain_cells`) | at least 0.1 V | 0.21 | 0.19 | 0.22 | 0.24 |

`p1db` steps the input from -25 to +5 dBm. Above 5 means that the gain had not moved by 1 dB at +5 dBm, and the bench prints 5 as its figure.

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

Leaf cells are xschem schematics in `xschem/`, netlisted into `build/netlist/` (with estimated wire loads) and `build/lvs/` (without them). The whole LNA and the bench fixtures are SPICE in `spice/`.

| Block | Contents |
|---|---|
| termination | 50 ohm of res_high_po in eight parallel legs |
| ladder | C_IN and three series-shunt sections, cap_mim_m3_1 arrays of one 8 um unit |
| gain_cells | four cascoded nfet_01v8 cells, 1/150 replicas, R_ISO, hold-offs, R_L |
| steering | reference diode, three stacked pairs, pfet mirrors, res_high_po divider, trim tree and weak pulls |
| cascode_bias | diode-connected cell replica that sets VCAS, decoupled by a MIM |
| buffer | resistively loaded nfet pair with C_B coupling, 4.5 mA tail from VBN |
| noon_ladder | the blocks above and the 32 nH input coil of Q 15 (`spice/noon_ladder.spice`) |

The external coil resonates the input capacitance at 600 MHz. The mixer-input fixture (`spice/mixer_input.spice`) presents two nfet transconductor pairs, as the I and Q mixers will.

## Use

| Command | What it does |
|---|---|
| `make netlist` | netlists every leaf cell |
| `make test` | the project's own tests (trim program, noise-figure arithmetic with its ngspice known answer, law fit, trim bench parsing); the last line reads `N passed, N failed` |
| `make bench CORNER=tt` | every bench of the whole LNA at one corner, through `signoff sim`; `CORNER=ss TEMP=-30` is slow and cold, `CORNER=ss TEMP=85` slow and hot, `CORNER=ff` fast and hot. Every bench runs, and the last line lists those with a missed row or a failed run, which makes the target fail |
| `make bench-ac CORNER=tt` | one bench at one corner |
| `make trim GAINS=file` | prints the trim code for a part from three measured gains |
| `make law` | the gain-law calculation behind the switch points and the trim (doc/notes/law-calculation.md) |
| `make check` | what CI does: the tests, then `signoff run` on `signoff/noon_ladder.toml`, then the pending list |

The test command of the project is `make test`.

A gains file for `make trim` holds the code that the part was measured at and three gains, VCTRL as a fraction of VDD and the gain in dB:

```
code 4
0.50 14.20
0.60 1.10
0.70 -12.00
```

The program prints the code that best straightens the law. It stops with a message and a non-zero exit on a missing, empty or malformed file (wrong number of gains, a word where a number belongs, a code outside 0 to 7).

## Sign-off

The project is signed off by `signoff`, a command that this project needs on the machine and does not contain. `signoff run signoff/noon_ladder.toml` runs every bench at the four corners of the specification (tt, ss_cold, ss_hot, ff_hot), with ten mismatch samples for the gain law, and holds each figure to the locked limits in `signoff/noon_ladder.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason, which CI prints.

Tools needed: ngspice, xschem, signoff, tclsh 8.6 with tcltest, GNU make, and the SKY130 kit (sky130A) under `$PDK_ROOT`.

## Not built yet

The drawn core (ladder, gain cells and steering in Magic, with DRC, LVS and extraction), the real-number SystemVerilog model and its agreement row, `make agc`, `make datasheet` and the planted faults (two in circuits, one in the layout) are not built yet. Each stands in `signoff/pending`. The IP holds no clocked logic (TRIM is a static code decoded by transmission gates), so it has no logic bench, flow or logic fault.
