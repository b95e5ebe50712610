* output path block bench

.param skew = 75p
.param tedge = 50p

* feed the supplies through the package
vdd sup_vdd 0 {vdd}
rdd sup_vdd pkg_vdd 0.2
ldd pkg_vdd VDD 0.5n
vss sup_vss 0 0
rss sup_vss pkg_vss 0.2
lss pkg_vss VSS 0.5n
vrf sup_vrf 0 {vdd_rf}
rrf sup_vrf pkg_vrf 0.2
lrf pkg_vrf VDDRF 0.5n
vsr sup_vsr 0 0
rsr sup_vsr pkg_vsr 0.05
lsr pkg_vsr VSSRF 0.1n

* stand in for the output stage of a delay cell
.subckt standin in out vdd vss
xp1 n1 in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xn1 n1 in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xn2 n2 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp3 n3 n2 vdd vdd sg13_lv_pmos w=22u l=0.13u ng=11
xn3 n3 n2 vss vss sg13_lv_nmos w=11u l=0.13u ng=6
xp4 n4 n3 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=30
xn4 n4 n3 vss vss sg13_lv_nmos w=30u l=0.13u ng=15
xp5 out n4 vdd vdd sg13_lv_pmos w=160u l=0.13u ng=80
xn5 out n4 vss vss sg13_lv_nmos w=80u l=0.13u ng=40
.ends

* drive A first and B skew later
va src_a 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 6n 0 {6n+tedge} {vdd})
vb src_b 0 pwl(0 {vdd} {1n+skew} {vdd} {1n+skew+tedge} 0 {6n+skew} 0 {6n+skew+tedge} {vdd})
ra src_a in_a 50
rb src_b in_b 50

* draw the stand-ins from VDD through an ammeter, so that their energy can be taken out
vsa VDD VDDA 0
xsa in_a A VDDA VSS standin
xsb in_b B VDDA VSS standin

* build the output path
xgate A B Y VDD VSS edge_gate
xbuf Y G VDD VSS VDDRF VSSRF pulse_buffer
xdrv DRV G VDDRF VSSRF driver
vid D DRV 0
XCw_drain D VSSRF cparasitic c=30f
xfil D OUT VDDRF VSSRF bessel_filter
xdec VDD VSS VDDRF VSSRF decap

* load OUT with the pad and 50 ohm to the bench ground
cpad OUT 0 100f
rload OUT 0 50

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(Y) v(G) v(D) v(OUT) v(xdrv.mid) v(VDDRF) v(VSSRF) v(VDD) v(sup_vrf) i(vid) i(vdd) i(vrf) i(vsa)

* trim the skew until the gate pulse is 75 ps wide, by secant steps
let target = 75
let sk = 75
let sk_last = 0
let w_last = 0
let step = 0
while step < 5
  let skew_s = sk*1e-12
  alterparam skew = $&skew_s
  reset
  tran 1p 2.2n 0 1p
  meas tran g_top max v(G) from=0.9n to=2.2n
  let g_mid = g_top/2
  meas tran g_up when v(G)=g_mid rise=1 from=0.9n
  meas tran g_down when v(G)=g_mid fall=1 from=0.9n
  let w_now = (g_down-g_up)*1e12
  echo "trim step $&step skew $&sk ps gives $&w_now ps"
  if abs(w_now - target) < 0.3
    break
  end
  if step = 0
    let sk_next = sk + target - w_now
  else
    let sk_next = sk + (target - w_now)*(sk - sk_last)/(w_now - w_last)
  end
  let sk_last = sk
  let w_last = w_now
  let sk = sk_next
  let step = step + 1
end

* run one whole period at the trimmed skew
tran 1p 11n 0 1p
meas tran y_top max v(Y) from=0.9n to=2.5n
let y_mid = y_top/2
meas tran y_up when v(Y)=y_mid rise=1 from=0.9n
meas tran y_down when v(Y)=y_mid fall=1 from=0.9n
let w_in_ps = (y_down-y_up)*1e12
meas tran g_top max v(G) from=0.9n to=2.5n
let g_mid = g_top/2
meas tran g_up when v(G)=g_mid rise=1 from=0.9n
meas tran g_down when v(G)=g_mid fall=1 from=0.9n
let w_gate_ps = (g_down-g_up)*1e12
meas tran vrf_nom find v(sup_vrf) at=0.5n
let g_height = g_top/vrf_nom
let skew_ps = sk

* measure the drain current and the output
meas tran id_top max i(vid) from=0.9n to=2.5n
let id_peak_ma = id_top*1000
meas tran out_max max v(OUT) from=0.5n to=10.5n
meas tran out_min min v(OUT) from=0.5n to=10.5n
let vpp = out_max - out_min

* find the worst voltage across every terminal pair of the driver devices, bulk included
* The cascode and the lift have their bulk on MID (their own p-well), the switch on VSSRF.
let casc_ds = abs(v(D) - v(xdrv.mid))
let casc_dg = abs(v(D) - v(VDDRF))
let casc_gs = abs(v(VDDRF) - v(xdrv.mid))
let sw_ds = abs(v(xdrv.mid) - v(VSSRF))
let sw_dg = abs(v(xdrv.mid) - v(G))
let sw_gs = abs(v(G) - v(VSSRF))
let lift_ds = abs(v(VDDRF) - v(xdrv.mid))
let lift_dg = abs(v(VDDRF) - v(D))
let lift_gs = abs(v(D) - v(xdrv.mid))
meas tran casc_ds_max max casc_ds from=0.5n to=10.5n
meas tran casc_dg_max max casc_dg from=0.5n to=10.5n
meas tran casc_gs_max max casc_gs from=0.5n to=10.5n
meas tran sw_ds_max max sw_ds from=0.5n to=10.5n
meas tran sw_dg_max max sw_dg from=0.5n to=10.5n
meas tran sw_gs_max max sw_gs from=0.5n to=10.5n
meas tran lift_ds_max max lift_ds from=0.5n to=10.5n
meas tran lift_dg_max max lift_dg from=0.5n to=10.5n
meas tran lift_gs_max max lift_gs from=0.5n to=10.5n
let casc_peak = max(max(casc_ds_max, casc_dg_max), casc_gs_max)
let sw_peak = max(max(sw_ds_max, sw_dg_max), sw_gs_max)
let lift_peak = max(max(lift_ds_max, lift_dg_max), lift_gs_max)
let vds_peak_v = max(max(casc_peak, sw_peak), lift_peak)

* find the drain window
meas tran drain_min_v min v(D) from=0.5n to=10.5n
meas tran drain_max_v max v(D) from=0.5n to=10.5n
meas tran mid_max_v max v(xdrv.mid) from=0.5n to=10.5n

* check the buffer input against the RF rails
let in_gs_n = v(Y) - v(VSSRF)
let in_gs_p = v(VDDRF) - v(Y)
meas tran in_gs_n_max max in_gs_n from=0.5n to=10.5n
meas tran in_gs_p_max max in_gs_p from=0.5n to=10.5n
let buf_in_peak_v = max(in_gs_n_max, in_gs_p_max)

* measure the VDDRF droop during the pulse
let rail = v(VDDRF) - v(VSSRF)
meas tran rail_before avg rail from=0.7n to=0.9n
meas tran rail_low min rail from=0.9n to=4n
let droop_pct = 100*(rail_before - rail_low)/rail_before

* integrate the energy of one period, stand-ins taken out
let p_all = -v(sup_vdd)*i(vdd) - v(sup_vrf)*i(vrf)
let p_standin = v(VDD)*i(vsa)
meas tran e_all integ p_all from=0.5n to=10.5n
meas tran e_standin integ p_standin from=0.5n to=10.5n
let energy_pj = (e_all - e_standin)*1e12
let energy_standin_pj = e_standin*1e12

print skew_ps w_in_ps w_gate_ps g_height id_peak_ma vpp vds_peak_v casc_peak sw_peak lift_peak drain_min_v drain_max_v mid_max_v buf_in_peak_v droop_pct energy_pj energy_standin_pj
wrdata output_wave.txt v(OUT) i(vid) v(G) v(D)
.endc
.end
