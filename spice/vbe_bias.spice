* The drawn generator (vbe_bias_core) keeps no nodeset once extracted, so
* its starting point is given here, one level above it, where the macro and
* the block benches all instantiate it.
.subckt vbe_bias pbias standby vdd vss
xcore pbias pbias diode resistor standby vdd vss vbe_bias_core

* starting point
* Newton's method finds the low rest point, or none, from a start at zero.
* The gate nets start from the supply, which they follow, and the diode
* near its cold V_BE, because fixed starts lost the operating point at ff,
* -40 C with wcs resistors.
.nodeset v(diode)=0.77 v(resistor)=0.77 v(pbias)={vdd-0.52} v(xcore.load)={vdd-0.52} v(xcore.tail)=0.45 v(xcore.start)=0
.ends vbe_bias
