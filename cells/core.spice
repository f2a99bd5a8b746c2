.include ota.spice
.include trimdac.spice

.subckt core vdd vss inp inn pd out ibp ibz code0 code1 code2 code3 code4 code5 cal trima trimb
XOTA vdd vss inp inn pd out ibp ibz trima trimb ota
XDAC vdd vss ibz code0 code1 code2 code3 code4 code5 cal trima trimb trimdac
.ends
