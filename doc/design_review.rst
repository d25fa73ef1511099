Design review
=============

The plan was reviewed before design by reading it against the specification,
with hand arithmetic and small behavioural calculations and no circuit
simulation. Each fault that could be shown with a failing case is kept below,
with the fix that the design carries and the bench or run that covers it.
Rows 15 to 17 come from a second reading of the plan. Rows 31 to 47 come from
a review of the drawn core, the model and the benches, which probed single
corners on the schematic and the extracted core. No limit was eased for any
of them.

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
       600 MHz with the larger input capacitance (18 nH, now 16 nH after row 46, with cell 0 at 1404 um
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
   * - 31
     - Off cascodes conduct when OUT sits low. VCAS was fixed by its replica at
       1.27 to 1.31 V; with OUT at 0.48 to 0.60 V (ss_cold with mismatch in the
       pfet load's bias, ss at 1.62 V and 85 C with resistors high) a held-off
       cell's cascode, whose source rises to OUT, came within 0.1 V of
       threshold, and tap-0 signal reached OUT through the input device's Cgd:
       -25.6 dB at VCTRL_MAX at that crossing.
     - serious
     - The cascode bias clamps VCAS against OUT's DC level: a small off cascode
       on VCAS and a filtered OUT sets VCAS where it carries 83 nA/um, 0.20 to
       0.25 V under threshold, through a sink limited to 150 uA
       (doc/notes/cascode-bias-off-cascodes.md). The note that blamed pair 3's
       width is corrected.
     - ``cascode_off`` holds the off cascodes' overdrive at VCTRL_MAX and VDD
       at -0.15 V or lower at every corner (-0.24 V at worst);
       gain_min_770_mismatch on the extracted core (-29.8 dB at worst); the
       crossed corners (doc/notes/crossed-corners.md).
   * - 32
     - Cell 1's hold-off switched on between 0.795 and 0.800 VDD at ss_hot,
       where cell 1 still carried about 1 % of the tail: the gain fell 2.98 dB
       in one 0.005 VDD step and then rose 0.12 dB.
     - serious
     - Cell 1's hold device is 1/127 of its net current (0.2 uA at most), so
       cell 1 fades on its own steering tail and the hold-off completes only
       beyond about 0.05 % of the tail. The share row forbids an earlier
       engagement at the hot corners (doc/notes/cells-holdoff-cliff.md).
     - ``law_fine`` at every corner: the steepest fall over 0.01 VDD is 1.56 to
       1.92 times the mean (limit 2). Its rise row reads 0.103 dB at tt and
       0.135 dB at ss_cold against 0.1 dB, from the steering's tail and head,
       and stands in ``signoff/pending`` with three attempts.
   * - 33
     - After VCTRL rests at VDD, a step to VSS left the supply at 15.0 mA and
       the gain 5.8 dB low at the end of a 1 us hold, because T0 must be
       recharged through C_IN by IB0 alone.
     - serious
     - M_PRE1 recharges T0 from VDD while cell 0 is not held, cells 1 and 2
       carry nothing and T0 is still under its bias; R_ISO0 is 1.3 kohm
       (doc/notes/cells-holdoff-recovery.md).
     - ``function`` steps from VDD straight to VSS; recovery_error_db is 0.12
       to 0.56 dB against 1 dB, and the supply row covers every step.
   * - 34
     - Power-up had been run with ITAIL present before VDD and a 0.2 us ramp
       only.
     - moderate
     - None needed beyond the cascode bias's start-up, which the new clamp
       first broke (its first version held VCAS low while OUT sat low at power-up).
     - ``startup`` at every corner: ITAIL 1 us after a fast ramp, and a 10 us
       ramp; the gain 2 us later is within 0.09 dB of its DC value and the
       supply current within 0.8 %.
   * - 35
     - The gain cells' 16.5 mA returns to VSS through single via4 cuts and a
       1.6 um metal4 strap, about 21 ohm and 0.35 V.
     - serious
     - Left to the redraw of the core.
     - Not yet covered; the supply table of ``layout/README.md`` comes with the
       redraw.
   * - 36
     - Replicas sit 42 to 81 um from their cells' centroids.
     - moderate
     - Left to the redraw of the core.
     - The cell ratio rows with ten samples, with the redraw.
   * - 37
     - 264 fF from D0 to OUT (113 fF for the other cells) in the extracted core
       bypasses an off cell's cascode.
     - moderate
     - Left to the redraw of the core.
     - The extracted figure in ``layout/README.md`` and gain_min_770 on the
       extracted core.
   * - 38
     - VCAS reaches cell 0's cascodes through 37 to 45 ohm of metal2 from its
       decoupling.
     - moderate
     - Left to the redraw of the core; the decoupling is now 40 pF.
     - gain_min_770 on the extracted core.
   * - 39
     - The block layout scripts have grown into placement and routing programs
       (1368 and 1152 lines).
     - moderate
     - Left to the redraw of the core. This revision only extends the gain
       cells' hold-off table.
     - DRC and LVS in each block's own configuration.
   * - 40
     - The ladder's series and shunt centroids coincide in x only, and 54
       dummies sit on tap nets.
     - moderate
     - Left to the redraw of the core.
     - The ladder's own row on the extracted ladder.
   * - 41
     - ``make model`` succeeded when a run failed: a bare ``wait`` and a grep
       for the row line, which every status prints.
     - moderate
     - The target waits on each run and ``scripts/sim_log.tcl`` fails on a
       failed run, a missed row, an unparsed line or a missing row.
     - ``tests/sim_log.test`` on real logs of a passing, a missed, a failed and
       a cut run.
   * - 42
     - S11, P1dB, the span and supply current of ``function``, Rollett K and
       Delta, and the model's cell gain spread had no known-answer test.
     - moderate
     - Each deck runs in plain ngspice with known circuits in place of its
       includes (``tests/known_deck.tcl``).
     - ``tests/decks.test``, ``tests/function.test``, ``tests/law_fine.test``,
       ``tests/startup.test``, ``tests/cascode_off.test`` and
       ``tests/model.test``, each with unequal values in both orders where a
       worst is taken.
   * - 43
     - ``top_pair_vds_min``, the cells' saturation margin and
       ``holdoff_share_max`` started at a passing value and were printed when
       nothing qualified.
     - moderate
     - Each tracker counts what qualified and prints no figure, only a message,
       when nothing did, so its row fails.
     - The empty cases in ``tests/decks.test``.
   * - 44
     - The datasheet wrote fixed figures as results, mapped sources from a
       fixed table and dropped signoff's status.
     - moderate
     - Every figure, source and status is read from the run.
     - ``make datasheet`` in CI and ``tests/datasheet.test``.
   * - 45
     - S11 and the gain at VCTRL_MAX were judged from 0.40 to 0.80 VDD only,
       while the AGC integrator rests at VSS or VDD.
     - moderate
     - ``ac`` sweeps VSS, 0.40 to 0.95 VDD and VDD; gain_min_770_db is the
       highest gain from 0.80 VDD to VDD.
     - ``ac`` at every corner.
   * - 46
     - With R_T at 50 ohm, cell 0's input conductance and the coil's loss left
       the input's real part near 40 to 44 ohm, so every term after the
       termination carried about 4.5 to 5 rather than 4.
     - serious
     - R_T is 58 ohm (the input presents 50 ohm at VCTRL_MIN at tt on the
       extracted core) and the coil is 16 nH (doc/notes/noise-figure-ss-hot.md).
     - ``noise`` on the extracted core: 5.98 dB at ss_hot, 5.89 at ff_hot, 4.65
       at tt, 3.79 at ss_cold; S11 -11.47 dB at worst, and with the coil 10 %
       either way outside CI.
   * - 47
     - With the noise demand met, the law cannot reach 2 dB in this topology:
       the head sits on a logistic's foot, the widths follow kT/q, and three
       tester gains see neither end; mismatch adds to it.
     - serious
     - The row is held out of reach in the lock with its three attempts,
       measured and printed with its best figure (doc/notes/law-calculation.md).
     - ``trim`` at four corners, ten samples: 2.36 to 3.64 dB after trim.
   * - 48
     - Noise was judged only at the locked corners; ff at 1.62 V and 85 C
       reads 6.14 dB.
     - serious
     - Row noise_figure_supply, unmet after three attempts, listed in
       ``signoff/pending``.
     - ``noise`` at 1.62 and 1.98 V, every corner.
