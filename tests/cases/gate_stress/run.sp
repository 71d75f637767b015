* Gate stress case: a small cell under one instance, as signoff writes a run
.include cells.spice
vdd VDD 0 3.6
xdut VDD 0 EN speed0 speed1 BIAS OUTA
+ cell
.end
