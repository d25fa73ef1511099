| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at minimum Vctrl, 770 MHz | at least 13 | 17.901 | dB | ss_hot | 17.901 | met |
