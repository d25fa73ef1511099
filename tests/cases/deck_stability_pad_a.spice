* pi pad from rfin to outp, outn held at ground: 150 ohm shunt at rfin, 20 + percent ohm
* in series, 300 ohm shunt at outp
rshunt1 rfin 0 150
rseries rfin outp {20 + percent}
rshunt2 outp 0 300
voutn outn 0 0
