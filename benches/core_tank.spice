* Huskel core tank: resonance with the pair held off, band code 1, vtune at vdd/2
* A 1 A differential current into the tank reads its impedance, which is real at
* resonance. en low holds vgn at vss and vgp at vdd, so MN and MP are off.
* It also turns off the tap string's source and turns the feed bypass on, so
* the varactor gates sit at their taps, which are all at 0 V.

VDD vdd 0 {vdd}
VEN en 0 0
VB1 band1 0 0
VB0 band0 0 {vdd}
VTUNE vtune 0 {vdd/2}
IREF vdd iref 50u

XDUT tank_p tank_n vtune band0 band1 iref en nref vgn vgp vdd 0 core
XIND tank_p tank_n inductor

* The pair is off, so the tank's common mode is held at vdd/2 through 10 Mohm.
VMID mid 0 {vdd/2}
RMP tank_p mid 10meg
RMN tank_n mid 10meg

IAC tank_n tank_p dc 0 ac 1

.control
ac lin 1401 1.6g 3.0g
let zim = imag(v(tank_p) - v(tank_n))
meas ac f0 when zim=0 fall=1
let f0_ghz = f0 / 1e9
let cdiff_pf = 1e12 / ((2 * pi * f0)^2 * 3e-9)
echo "f0_ghz = $&f0_ghz"
echo "cdiff_pf = $&cdiff_pf"
.endc
.end
