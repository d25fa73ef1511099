Design review
=============

The plan was reviewed before design by reading it against the specification,
with hand arithmetic and small behavioural calculations and no circuit
simulation. Each fault that could be shown with a failing case is kept below,
with the fix that the design carries and the bench or run that covers it.
Rows 15 to 17 come from a second reading of the plan. No limit was eased for
any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With VR3 at 0.75 VDD and VCTRL_MAX at 0.80 VDD, pair 3 is less than two
       transition widths past its switch point, so cell 2 keeps 7 % to 13 % of
       the tail. Tap 2 is 16 dB hotter than tap 3 and the minimum gain is -20 to
       -24 dB against -27 dB.
     - serious
     - Switch points moved down (0.424 and 0.440 VDD for the two head pairs,
       0.541 and 0.663 VDD seen from VCTRL for pairs 2 and 3). The ladder spans
       about 57 dB. The 1 % rule on cell 2 was later dropped (row 19).
     - ``ac`` gain_min_770_db at every corner, and the project row
       gain_min_770_mismatch with ten samples at ss_cold. ``steering`` prints
       ib2_frac_max.
   * - 2
     - With the switch points inside 0.49 to 0.75 VDD the gain is flat below
       about 0.44 VDD while the fitted line keeps falling, which gives 4.2 dB of
       law error at tt and about 4.8 dB at ss_hot.
     - serious
     - The gain steers over the whole control range. Cell 0 carries about 80 %
       of the tail at VCTRL_MIN and cell 2 about 1 % at VCTRL_MAX. The switch
       points, the transition width, the ladder steps and the trim action were
       chosen by the law calculation before the steering was sized.
     - ``trim`` law_error_db and law_error_untrimmed_db at four corners with
       ten samples. The calculation is ``make law`` (doc/notes/law-calculation.md).
   * - 3
     - A plain pair's transition width is n kT/q, so it grows by 1.5 from
       ss_cold to ss_hot while the spacing follows VDD. A placement that is
       straight at tt bends at the hot corner with the code held from 25 C.
     - serious
     - Degeneration in the reference legs made the law worse in every placement
       tried. Pairs 2 and 3 are widened by a res_high_po attenuator instead, and
       the calculation takes each corner's width from the transistors. The drift
       stays in the law budget, and the law row is still open
       (doc/notes/law-error.md).
     - ``trim`` at ss_cold and ss_hot with the code chosen at 25 C.
   * - 4
     - T0 charges C_IN and its own capacitance (about 27 pF) through R_ISO. With
       10 to 20 kohm the time constant is up to 0.65 us against a 0.5 us step,
       so span_db reads about 19 dB on a correct circuit.
     - serious
     - R_ISO at T0 is about 2 kohm, and a power-on switch ties T0 to OUT for
       about 0.7 us so that cell 0 charges C_IN as a diode. Each VCTRL step of
       the transient is held 1 us.
     - ``function`` at every corner, printing t0_bias_end_step1 against
       t0_bias_dc.
   * - 5
     - R_T falls to about 44 ohm at ss_hot, and every noise term after the
       termination carries (1 + Rs/R_T)^2. A 3 mA buffer on 106 ohm loads then
       gives 7.3 to 7.9 dB against 6 dB.
     - serious
     - Superseded by rows 21 and 26: C_IN 80 pF, cell 0 at 1404 um, R_L of
       110 ohm beside a pfet load, a 4.0 mA buffer. R_T stays at the specified
       50 ohm.
     - ``noise`` at every corner.
   * - 6
     - An instance temperature on an ngspice resistor does not change its noise
       temperature, so a source resistor in the deck makes noise at the circuit
       temperature. At ss_hot a true 5.87 dB would read 5.21 dB.
     - moderate
     - The source resistor is noiseless (noisy=0) and its 290 K noise is added
       by scripts/noise_figure.tcl.
     - tests/noise.test: a bare 50 ohm shunt load reads 3.49 dB at 85 C and
       2.64 dB at -30 C through ngspice.
   * - 7
     - The worst-corner gain chain derated cell 0 by 2.5 dB but the buffer by
       only 1 dB, though both are an nfet gm at fixed current into res_high_po.
       Derated alike the chain gives 12.7 dB against 13 dB.
     - moderate
     - The chain was raised by 1.5 dB at tt (R_L 55 ohm, buffer +5 dB).
     - ``ac`` gain_max_470_db and gain_max_770_db at every corner.
   * - 8
     - The Rollett factor needs S12 and S22, but the ``ac`` bench drives only
       RFIN over 470 to 770 MHz, so the check could not run.
     - moderate
     - A separate two-port bench with a 100 ohm differential output port.
     - ``stability`` at every corner: rows stability_k and stability_delta.
   * - 9
     - DIBL at L = 0.15 um can move the 150:1 replica ratio by 20 % when the
       replica's drain sits far above the cell input's.
     - moderate
     - The replica copies the whole cell, input device and cascode.
     - ``gain_cells`` prints each cell's current against 150 IBk.
   * - 10
     - A transmission gate of 1.8 V devices passing about 1.0 V from 1.62 V may
       not conduct at ss_cold.
     - moderate
     - The trim tree uses low-threshold devices.
     - ``steering`` prints VR2 at every code at every corner; the row
       trim_codes_distinct holds vr2_monotonic.
   * - 11
     - Nothing set the code when the TRIM pins are left open.
     - moderate
     - Weak pulls inside the IP give code 4.
     - ``ac`` prints open_pins_error_db (row open_trim_pins), and ``steering``
       prints vr2_open_error_mv.
   * - 12
     - The 25 C run that picks the code and the corner run must share the
       sample's mismatch draw, though temperature and supply change.
     - moderate
     - Both runs use the same deck with the same header and seed, and differ
       only in the options set inside the control block.
     - ``trim`` prints one threshold from every run and fails when they differ.
   * - 13
     - The shared VCAS node is a path from T0 to OUT, and a 10 fF allowance from
       T0 to OUT alone leaves no margin at minimum gain.
     - moderate
     - VCAS is decoupled by a MIM. The bypass budget is -55 dB, with at most
       5 fF to OUT and 1 fF to OUTP or OUTN.
     - ``ac`` gain_min_770_db on the extracted core at every corner, and the
       extracted capacitance from T0 to OUT (layout/README.md).
   * - 14
     - A -40 dBm tone leaves about 0.1 mV of fundamental at VCTRL_MAX, near the
       transient's numerical floor.
     - moderate
     - The tone is -30 dBm and the maximum time step is fixed at 1/20 of the
       period.
     - ``function`` at every corner.
   * - 15
     - Gain, noise and S11 rows can pass on the schematic while the layout adds
       coupling between separately extracted blocks. 100 fF from T0 wiring to
       OUT gives about -25 dB at VCTRL_MAX against -27 dB.
     - serious
     - The ladder, gain cells and steering are drawn and placed as one core
       (layout/core.tcl), which is extracted whole, and every bench of the whole
       LNA loads that netlist at every corner.
     - ``ac`` and ``noise`` in ``signoff/noon_ladder.toml`` on the extracted
       core; ``signoff/core.toml`` for its DRC, LVS and own row.
   * - 16
     - Noise and gain were checked only at code 4, but a part trimmed to
       another code moves VR1 or VR3 and cell 0's share at VCTRL_MIN.
     - moderate
     - The trim moves VR2 alone, so VR1 and cell 0's share at VCTRL_MIN do not
       depend on the code. ``ac`` and ``noise`` still run codes 0, 4 and 7 and
       report the worst.
     - ``ac`` and ``noise`` at codes 0, 4 and 7 at every corner.
   * - 17
     - Degeneration in the VCTRL legs of the stacked pairs carries the later
       pairs' current and turns an earlier cell back on (about 10 % of the tail
       in cell 1 at VR3 with VDD at 1.62 V).
     - serious
     - The pairs carry no degeneration. Pairs 2 and 3 are widened by an
       attenuator ahead of their control gates, which carries no tail current.
     - ``steering`` prints every IBk/ITAIL across VCTRL at every corner.
   * - 18
     - The first cut's pairs switch over about 0.023 VDD against a spacing of
       0.13 VDD, so the gain falls in steps with a plateau where one cell
       carries the whole tail (7.3, 3.9, 2.7 and 1.1 dB from 0.50 to 0.575 VDD
       at tt). The interior points alone deviate 2.75 dB from their line.
     - serious
     - Pairs 2 and 3 see VCTRL through a res_high_po attenuator of 0.64 toward
       a divider tap, which widens their transitions by 1/0.64 without a drop
       in the stack. The head is two stacked pairs and a boost pair
       (doc/notes/law-calculation.md).
     - ``trim`` law_error_db at four corners with ten samples; ``make law``
       prints the calculated law error per corner.
   * - 19
     - Holding cell 2 to 1 % of the tail at VCTRL_MAX at ss_hot, where the gain
       there has 6 dB to spare, moved VR3 from 0.69 to 0.669 VDD and cost about
       1.3 dB of law error.
     - serious
     - The 1 % rule is gone. The low end is set by the gain at VCTRL_MAX, held
       1.5 dB inside its limit at ss_cold.
     - ``ac`` gain_min_770_db at every corner, and the project row
       gain_min_770_mismatch with ten samples at ss_cold.
   * - 20
     - The cell 1 hold-off took up to 40 % of cell 1's replica current near
       0.65 VDD, and cell 0's current fell from 0.09 mA to nothing between 0.55
       and 0.575 VDD.
     - serious
     - A hold-off may take at most 5 % of a replica's current while its cell
       carries 1 % of the tail or more.
     - ``gain_cells`` prints holdoff_share_max over 17 VCTRL points, held by
       the project rows holdoff_share and holdoff_share_mismatch.
   * - 21
     - At ss_hot the first cut's noise factor was 5.79 (7.63 dB): termination
       1.41, cell 0 1.86, cell 1 0.52, buffer pair 0.56, loads 0.35. T0 saw
       0.87 of RFIN and cell 0 carried 11.6 mA.
     - serious
     - A larger C_IN, about 15 mA in cell 0 at VCTRL_MIN with cell 1 nearly
       off, and more voltage gain ahead of the buffer
       (doc/notes/noise-figure-ss-hot.md).
     - ``noise`` at every corner and codes 0, 4 and 7, printing each block's
       share of F - 1 and the ratios T0/RFIN and RFIN/EMF.
   * - 22
     - The noise row wants cell 0 fully on at VCTRL_MIN while a straight law
       wants the gain still falling there. With cell 0 at 14.5 mA and cell 1
       at 1.5 mA or less, an ideal calculation gives 2.1 to 2.4 dB at the worst
       corner.
     - serious
     - The law calculation carries the noise demand as a constraint and states
       the joint optimum. A row left above its limit after three recorded
       attempts is reported with its best figure.
     - ``make law``, ``noise`` and ``trim`` at every corner.
   * - 23
     - A pfet_01v8 diode at 100 uA sits 1.0 to 1.25 V below VDD at ss_cold,
       which leaves the top pair's drain at its source. The first cut used
       pfet_01v8_lvt instead of the specified pfet_01v8.
     - moderate
     - Each mirror is pfet_01v8, with the input device's gate driven from its
       drain through an lvt source follower, so the drain sits about 0.5 V
       above the gate.
     - ``steering`` prints top_pair_vds_min and mirror_ratio_error_max at
       every corner.
   * - 24
     - ``make trim`` accepted gains at 0.40, 0.60 and 0.80 VDD, a law rising
       with VCTRL, a gain of 1e308 dB and a code written 0x4.
     - moderate
     - The program refuses other VCTRL points, a law that does not fall, gains
       outside a physical range and codes that are not plain decimal.
     - tests/trim.test, one case per class in tests/cases/.
   * - 25
     - The held trim code changed the law error by at most 0.44 dB and made it
       worse in 9 of 40 samples.
     - moderate
     - The trim action is re-derived on the new law.
     - ``trim`` prints made_worse per sample, and the stretch row
       trim_made_worse its mean over the samples.
   * - 26
     - Every element at RFIN is in shunt, so RFIN sees at most 0.464 of the
       source EMF at ss_hot, not the 0.48 that an earlier budget assumed. At
       that ceiling the target noise terms sum to about 6.1 dB.
     - serious
     - Cell 0's term is budgeted at 0.85 and a pfet source beside R_L has a row
       of its own in the budget. The row may stay a few tenths of a dB above
       its limit at ss_hot, with its best figure and analysis recorded.
     - ``noise`` prints RFIN/EMF beside the shares at every corner.
   * - 27
     - A head boost sized for 15 mA in cell 0 at ss_hot gives about 24 mA of
       supply current at tt with VCTRL at VSS, which the supply row covers.
     - serious
     - The boost is 9 % of the tail, sized at tt with VCTRL at VSS, and the
       cells are held to 16.5 mA there.
     - ``function`` idd_max_ma at tt includes steps at VSS and VDD;
       ``steering`` prints ib0_frac_vss and the head shares at codes 0, 4
       and 7.
   * - 28
     - Retuning the coil toward 770 MHz raises RFIN/EMF by 0.002 while S11 at
       470 MHz with cell 0 off reaches -9.0 dB.
     - serious
     - No retune toward 770 MHz. The coil keeps the input resonance near
       600 MHz with the larger input capacitance (18 nH with cell 0 at 1404 um
       and C_IN at 80 pF on the extracted core), and cell 0's width is held to
       what S11 allows with the coil 10 % either way.
     - ``ac`` s11_worst_db at every VCTRL step and corner on the extracted
       core, and runs outside CI with the coil at 16.2 and 19.8 nH
       (-10.38 dB or better at the four corners).
   * - 29
     - With a larger C_IN, IB0 slews about 74 pF at power-up, so T0 is 17 to
       53 mV short at the end of a 0.8 us step and step 1 reads 3 to 6 dB low.
     - serious
     - T0 stays AC-coupled and its charging path is sized for the larger
       C_IN.
     - ``function`` prints t0_bias_end_step1 against t0_bias_dc at every
       corner.
   * - 30
     - The function bench drove sqrt(0.4e-6) V of EMF, which is -60 dBm of
       available power, while its comment said -30 dBm.
     - moderate
     - The tone is -30 dBm (20 mV of EMF) and the comment says so.
     - ``function`` at every corner.
