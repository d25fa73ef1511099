# Steering output mirrors in pfet_01v8

The first mirrors were pfet_01v8 at L = 0.15 um, W = 160 um, which sit about 0.89 V below VDD at ss_cold with 100 uA. The output ratio into a replica diode (nfet_01v8, 8/0.15) was 0.88 at ss_cold, 1.65 at tt and 3.7 at ff_hot, because the diode side sees about 0.5 to 0.9 V and the output side 0.8 to 1.2 V, and drain-induced barrier lowering at that length moves the current by far more than the budget allows. At L = 0.5 um the ratio holds within 4 %, but the diode then sits 1.13 V below VDD at ss_cold and leaves the top pair's drains below its sources.

The mirrors are now pfet_01v8_lvt at W = 300 um, L = 3 um (nf = 30). They sit 0.83 V below VDD at ss_cold with 100 uA, and the output ratio stays between 0.998 (ss_cold) and 1.028 (ff_hot). Note that this departs from the pfet_01v8 mirrors of the first headroom budget.
