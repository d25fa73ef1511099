* gain in dB of 10 - 0.5 percent + (code - 4), behind a pole at 795.8 MHz (200 ohm, 1 pF),
* 1.1 times higher with the trim pins open, and a load of 50 + 0.5 (100 - percent) + 2 code ohm
rload rfin 0 {50 + 0.5 * (100 - percent) + 2 * code}
eraw raw 0 rfin 0 {0.5 * (trim_ohms > 1e9 ? 1.1 : 1) * pwr(10, (10 - 0.5 * percent + (code - 4)) / 20)}
rpole raw outp 200
cpole outp 0 1p
eoutn outn 0 outp 0 -1
