* supply order bench, VDDRF up while VDD is 0, then VDD


* keep VDD and the edge sources at 0 and ramp VDDRF through its feed, then bring VDD up
vdd sup_vdd 0 pwl(0 0 200n 0 220n {vdd})
rdd sup_vdd pkg_vdd 0.2
ldd pkg_vdd VDD 0.5n
vss sup_vss 0 0
rss sup_vss pkg_vss 0.2
lss pkg_vss VSS 0.5n
vrf sup_vrf 0 pwl(0 0 20n {vdd_rf})
rrf sup_vrf pkg_vrf 0.2
lrf pkg_vrf VDDRF 0.5n
vsr sup_vsr 0 0
rsr sup_vsr pkg_vsr 0.05
lsr pkg_vsr VSSRF 0.1n
va src_a 0 0
vb src_b 0 0
ra src_a A 50
rb src_b B 50

* build the output path
xgate A B Y VDD VSS edge_gate
xbuf Y G VDD VSS VDDRF VSSRF pulse_buffer
xdrv DRV G VDDRF VSSRF driver
vid D DRV 0
xfil D OUT VDDRF VSSRF bessel_filter
xdec VDD VSS VDDRF VSSRF decap
cpad OUT 0 100f
rload OUT 0 50

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(G) v(Y) v(OUT) v(VDDRF) i(vid) i(vrf)
tran 50p 300n 0 50p

* measure the idle figures once VDDRF has settled
meas tran g_max_v max v(G) from=0 to=200n
meas tran g_end_v avg v(G) from=150n to=200n
meas tran id_idle avg i(vid) from=150n to=200n
meas tran irf_idle avg i(vrf) from=150n to=200n
meas tran out_max_v max v(OUT) from=30n to=200n
let id_idle_ua = id_idle*1e6
let irf_idle_ua = -irf_idle*1e6

* look for a pulse when VDD arrives
meas tran g_vdd_max_v max v(G) from=200n to=300n
meas tran out_vdd_max_v max v(OUT) from=200n to=300n
meas tran id_vdd_peak max i(vid) from=200n to=300n
let id_vdd_peak_ma = id_vdd_peak*1e3
print g_max_v g_end_v id_idle_ua irf_idle_ua out_max_v g_vdd_max_v out_vdd_max_v id_vdd_peak_ma

.endc
.end
