* Huskel triode probe: replicas of MN and MP on copies of the core's nets
* The extracted core renumbers its devices, so the margin is read from these
* replicas. Their sizes must equal XMN and XMP in the pair (tests/triode_probe.test).

* terminal copies, which load nothing
EPGN probe_gn 0 xdut.xcore.gn 0 1
EPTN probe_tank_n 0 xdut.tank_n 0 1
EPGP probe_gp 0 xdut.xcore.gp 0 1
EPTP probe_tank_p 0 xdut.tank_p 0 1
EPVDD probe_vdd 0 vdd 0 1

* replicas
XPROBEMN probe_tank_n probe_gn 0 0 sg13_lv_nmos w=192u l=0.13u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u
XPROBEMP probe_tank_p probe_gp probe_vdd probe_vdd sg13_lv_pmos w=384u l=0.13u ng=48 as=75.36p ad=72.96p ps=418.8u pd=402.2u
