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
     - Switch points moved down (0.430, 0.566 and 0.669 VDD at code 4). Cell 2
       carries at most 1 % of the tail at VCTRL_MAX at every code. The ladder
       spans about 52 dB.
     - ``ac`` gain_min_770_db at every corner. ``steering`` prints
       ib2_frac_max, held by the row cell2_share_at_max.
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
     - The law calculation compared plain pairs with source degeneration in the
       reference legs. Degeneration made the law worse in every placement tried,
       so the pairs are plain and the drift is carried in the law budget. The
       law row is still open (doc/notes/law-error.md).
     - ``trim`` at ss_cold and ss_hot with the code chosen at 25 C.
   * - 4
     - T0 charges C_IN and its own capacitance (about 27 pF) through R_ISO. With
       10 to 20 kohm the time constant is up to 0.65 us against a 0.5 us step,
       so span_db reads about 19 dB on a correct circuit.
     - serious
     - R_ISO at T0 is about 2 kohm. A hold-off discharges an idle tap. Each
       VCTRL step of the transient is held 1 us.
     - ``function`` at every corner, printing t0_bias_end_step1 against
       t0_bias_dc.
   * - 5
     - R_T falls to about 44 ohm at ss_hot, and every noise term after the
       termination carries (1 + Rs/R_T)^2. A 3 mA buffer on 106 ohm loads then
       gives 7.3 to 7.9 dB against 6 dB.
     - serious
     - R_L about 55 ohm, cell 0 gm about 0.2 S, a 4.5 mA buffer, and cell 1
       drawn small. R_T stays at the specified 50 ohm.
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
     - ``ac`` gain_min_770_db on the extracted core (pending until the core is
       drawn).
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
     - The ladder, gain cells and steering are to be extracted as one assembled
       core, and ``ac`` and ``noise`` are to load that netlist at every corner.
     - Pending with the drawn core (signoff/pending, layout_core).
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
     - The pairs carry no degeneration. Where degeneration is used it goes only
       in the reference legs, and the law calculation models it there.
     - ``steering`` prints every IBk/ITAIL across VCTRL at every corner.
