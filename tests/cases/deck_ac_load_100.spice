* 100 ohm at rfin, and outp and outn 5 times rfin either way: 20 dB
rload rfin 0 100
eoutp outp 0 rfin 0 5
eoutn outn 0 rfin 0 -5
