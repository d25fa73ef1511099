| Blocker (dBm) | Wanted (dBm) | Settled gain (dB) | Settling (us) |
|---|---|---|---|
| -30 | -80 | 12.5 | 40 |
| -30 | -60 | -5.0 | 35 |
