* Huskel VCO macro: drawn core, tank inductor and output buffer

.subckt huskel vdd vss en vtune band1 band0 iref clk_p clk_n vgn vgp
Xcore tank_p tank_n vtune band0 band1 iref en nref vgn vgp vdd vss core
Xbuf tank_p tank_n nref en clk_p clk_n vdd vss cml_buffer

* tank routes
* The extraction is capacitance only, so the loss of the drawn tank routes
* enters as its series equivalent at f0 and code 1, computed by hand from the
* drawn geometry (design notes, resistance of the tank nets).
RROUTEP tank_p ind_p 0.13
RROUTEN tank_n ind_n 0.13
Xind ind_p ind_n inductor
.ends huskel
