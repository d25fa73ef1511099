| Row | Limit | Value | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at minimum Vctrl, 770 MHz | at least 13 | 17.901 | dB | ss_hot | 17.901 | 21.735 | met |
| Worst S11 from 470 to 770 MHz over every Vctrl step | at most -10 | -11.7 | dB | tt | -12.4 | -11.7 | met |
| Noise figure at maximum gain, 770 MHz | at most 6 | 6.45 | dB | ss_hot | 5.04 | 6.45 | missed |
| Gain-law deviation from its straight dB line after trim | at most 2 | 3.147 | dB | ss_hot sample 2 | 1.828 | 3.147 | missed on the schematic |
| Largest \|gain difference\| between the model and the transistors | at most 1 | 0.61 | dB | ss_hot | 0.42 | 0.61 | met |
| Fraction of samples whose held code leaves a larger law error than code 4 | no limit | 0.5 |  | tt, mean of 2 samples | 0.5 | 0.5 | measured (stretch) |
| Gain span in a transient, typical | at least 40 | 53.9 | dB | tt | 53.9 | 53.9 | met |
