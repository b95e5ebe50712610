* edge gate block bench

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
xp3 n3 n2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xn3 n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp4 n4 n3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xn4 n4 n3 vss vss sg13_lv_nmos w=64u l=0.13u ng=32
xp5 out n4 vdd vdd sg13_lv_pmos w=440u l=0.13u ng=220
xn5 out n4 vss vss sg13_lv_nmos w=88u l=0.13u ng=44
.ends

* drive A first and B skew later, on the rising and on the falling edge
va src_a 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 5n 0 {5n+tedge} {vdd})
vb src_b 0 pwl(0 {vdd} {1n+skew} {vdd} {1n+skew+tedge} 0 {5n+skew} 0 {5n+skew+tedge} {vdd})
ra src_a in_a 50
rb src_b in_b 50
xsa in_a A VDD VSS standin
xsb in_b B VDD VSS standin

* load the gate with the buffer and the driver gate
xgate A B Y VDD VSS edge_gate
xbuf Y G VDD VSS VDDRF VSSRF pulse_buffer
xdrv VDDRF G VDDRF VSSRF driver
xdec VDD VSS VDDRF VSSRF decap

.option method=gear reltol=1e-4 rshunt=1e12
.csparam supply_rf = {vdd_rf}

.control
set num_threads=1
save v(A) v(B) v(Y) v(G)

* sweep the skew between A and B, 40 to 120 ps
let index = 0
while index < 17
  let skew_ps = 40 + 5*index
  let skew_s = skew_ps*1e-12
  alterparam skew = $&skew_s
  reset
  tran 1p 2.6n 0 1p

  * height and width of the pulse on the driver gate
  meas tran g_base avg v(G) from=0.5n to=0.9n
  meas tran g_top max v(G) from=0.9n to=2.6n
  let g_height = g_top - g_base
  let g_half = g_base + g_height/2
  let g_fwhm = 0
  if g_height > 0.1
    meas tran g_up when v(G)=g_half rise=1 from=0.9n
    meas tran g_down when v(G)=g_half fall=1 from=0.9n
    let g_fwhm = (g_down - g_up)*1e12
  end

  * width that WMON reads, the pulse area over VDDRF
  let g_excess = v(G) - g_base
  meas tran g_area integ g_excess from=0.9n to=2.6n
  let g_wmon = g_area/supply_rf*1e12
  let g_ratio = g_height/supply_rf
  echo "g_fwhm_ps_$&skew_ps = $&g_fwhm"
  echo "g_wmon_ps_$&skew_ps = $&g_wmon"
  echo "g_height_$&skew_ps = $&g_ratio"
  let index = index + 1
end
.endc
.end
