* Huskel startup bench: 0.7 us from enable at band code 1, vtune at vdd/2
.param t_enable=20n band1=0 band0=1 vtune={vdd/2} noise_scale=1
.include macro_bench.spice
.include triode_probe.spice

.control
set wr_singlescale
set wr_vecnames

* bias before oscillation, en held high
op
let vgp_vgn_op = v(vgp) - v(vgn)
echo "vgp_vgn_op_v = $&vgp_vgn_op" > startup_op.txt

* The transient starts from the disabled operating point, because ngspice takes
* a source's dc value there, which would leave the macro enabled until t = 0.
alter @ven[dc] = 0

save v(en) v(xdut.tank_p) v(xdut.tank_n) v(vgn) v(vgp) v(clk_p) v(clk_n) i(vdd) l.xdut.xind.l1#branch
save @iref[current] @rref[i] @cref[i]
save @n.xprobemn.nsg13_lv_nmos[vds] @n.xprobemn.nsg13_lv_nmos[vdss]
save @n.xprobemp.nsg13_lv_pmos[vds] @n.xprobemp.nsg13_lv_pmos[vdss]
* conduction of the replicas; PSP gives the PMOS's values as magnitudes
save @n.xprobemn.nsg13_lv_nmos[vgs] @n.xprobemn.nsg13_lv_nmos[vth] @n.xprobemn.nsg13_lv_nmos[ids]
save @n.xprobemp.nsg13_lv_pmos[vgs] @n.xprobemp.nsg13_lv_pmos[vth] @n.xprobemp.nsg13_lv_pmos[ids]
tran 5p 0.72u 0 5p
* what VDD sends into the iref pin, so that the macro's own current can be told apart
let reference = @iref[current] + @rref[i] + @cref[i]
wrdata startup.dat v(en) v(xdut.tank_p) v(xdut.tank_n) v(vgn) v(vgp) v(clk_p) v(clk_n) i(vdd) reference l.xdut.xind.l1#branch @n.xprobemn.nsg13_lv_nmos[vds] @n.xprobemn.nsg13_lv_nmos[vdss] @n.xprobemp.nsg13_lv_pmos[vds] @n.xprobemp.nsg13_lv_pmos[vdss] @n.xprobemn.nsg13_lv_nmos[vgs] @n.xprobemn.nsg13_lv_nmos[vth] @n.xprobemn.nsg13_lv_nmos[ids] @n.xprobemp.nsg13_lv_pmos[vgs] @n.xprobemp.nsg13_lv_pmos[vth] @n.xprobemp.nsg13_lv_pmos[ids]
.endc
.end
