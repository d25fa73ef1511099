* outp - outn = 2 v(rfin) through a high pass of 50 ohm and 4.1341 pF, linear at every
* power, with its corner at 770 MHz so that the output leads by 45 degrees
bgain raw 0 v = 2 * v(rfin)
cpass raw outp 4.1341p
rpass outp 0 50
voutn outn 0 0
