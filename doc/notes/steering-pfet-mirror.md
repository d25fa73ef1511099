# Steering output mirrors in pfet_01v8

The first mirrors were pfet_01v8 at L = 0.15 um, W = 160 um, which sit about 0.89 V below VDD at ss_cold with 100 uA. The output ratio into a replica diode (nfet_01v8, 8/0.15) was 0.88 at ss_cold, 1.65 at tt and 3.7 at ff_hot, because drain-induced barrier lowering at that length moves the current by far more than the budget allows. At L = 0.5 um to 2 um and W from 300 to 3000 um a pfet_01v8 diode sits 1.0 to 1.25 V below VDD at ss_cold, which leaves the top pair's drains below its sources. The first cut therefore used pfet_01v8_lvt, against the pfet_01v8 that the specification names.

Fix: each mirror is now pfet_01v8 (input and output 80/2, nf = 8) whose input gate is driven from its drain through a source follower (nfet_01v8_lvt 4/0.5 on a 20 uA sink from VBN). The follower's gate-source voltage, about 0.5 V, sits between the drain and the gate, so the input drain (pg0 to pg3) rides about 0.5 V above where a diode would put it. The `steering` bench reads the top pair's drain-source voltage at 0.39 V or more (ss_cold worst) and the output ratio within 1.0 % (ss_cold) to 2.5 % (ff_hot) of 1 over 17 VCTRL points. The follower loop is a local feedback loop. The `steering_step` bench steps VCTRL over the whole range with 20 ns edges and reads 1.5 % of overshoot or less and 0.38 to 0.54 us to 90 % at the four corners.
