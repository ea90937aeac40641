* Huskel VCO macro: drawn core, tank inductor and output buffer

.subckt huskel vdd vss en vtune band1 band0 iref clk_p clk_n vgn vgp
Xcore tank_p tank_n vtune band0 band1 iref en nref vgn vgp vdd vss core
Xind tank_p tank_n inductor
Xbuf tank_p tank_n nref en clk_p clk_n vdd vss cml_buffer
.ends huskel
