* GISOD line driver: two inverting halves on one shared reference

.include gisod_half.spice

.subckt gisod_top VDD VDDH VSS INP INN VCM IREFA IREFB EN RST OUTP OUTN

* SHARED REFERENCE
* XREF = VDDH/12 + 5 VCM/6 centres both switched nodes at VDDH/2. The divider runs while half A's
* bench current flows, so it is off in sleep.
xxref VDDH VCM xref VSS VDD IREFA gisod_xref

* HALVES
* Half A inverts INN onto OUTP and half B inverts INP onto OUTN, so the load sees +5 (INP - INN)
xa VDD VDDH VSS INN xref IREFA EN RST OUTP gisod_half
xb VDD VDDH VSS INP xref IREFB EN RST OUTN gisod_half

* WIRE ESTIMATES
* XREF crosses between the halves, about 300 um of metal 2
cw_xref xref VSS 40f

.ends gisod_top
