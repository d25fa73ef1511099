# Operating point lost at ss_cold through the trim pull-downs

The trim pull-downs were nfet_01v8 at W = 0.42 um, L = 20 um. Every operating point at ss_cold failed with all node voltages NaN, while tt passed. A single such device with its drain held at 0 V (drain and source equal) reproduces the failure at ss_cold, so the model of that size returns NaN at zero drain-source voltage and cold temperature. At W = 0.42 um, L = 4, 8 and 10 um converge, as do W = 0.5 um at L = 15 um and W = 1 um at L = 20 um.

The pulls are now W = 0.42 um, L = 10 um. The pull-down sinks 3.1 to 6.8 uA and the pull-up (pfet_01v8 of the same size) sources 0.6 to 1.7 uA across the four corners, so a pin driven through 1 kohm moves by a few millivolts at most.
