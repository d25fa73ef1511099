* outp - outn = 2 v(rfin) - 2.5 v(rfin)^3, a compressor; nothing loads rfin
bout outp 0 v = 2 * v(rfin) - 2.5 * v(rfin) * v(rfin) * v(rfin)
voutn outn 0 0
