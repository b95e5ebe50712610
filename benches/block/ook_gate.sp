OOK clock gate block bench

* supplies
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd_feed 0.2
Lvdd vdd_feed vdd_block 0.5n
Vvss vss_source 0 0
Rvss vss_source vss_feed 0.2
Lvss vss_feed vss_block 0.5n

* clock, 100 MHz, rising edges at 5 ns + k 10 ns
Vclk clk_source 0 pwl(0 0 0.05n 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0) r=0.05n
Rclk clk_source clk 50

* data 10110010, then ones for the reset test, then zeros under PRBS_EN
* Each bit changes in the middle of the high phase before the edge that takes it.
Vdata data_source 0 pwl(0 0 7.45n 0 7.55n {vdd} 17.45n {vdd} 17.55n 0 27.45n 0 27.55n {vdd}
+ 47.45n {vdd} 47.55n 0 67.45n 0 67.55n {vdd} 77.45n {vdd} 77.55n 0 87.45n 0 87.55n {vdd}
+ 157.45n {vdd} 157.55n 0)
Rdata data_source data 50

* reset at power-up, asserted 2 ns into the high phase at 95 ns, then across the rising edge at 145 ns
Vrst rst_source 0 pwl(0 0 11.95n 0 12.05n {vdd} 96.95n {vdd} 97.05n 0 117.45n 0 117.55n {vdd}
+ 140.95n {vdd} 141.05n 0 147.45n 0 147.55n {vdd})
Rrst rst_source rst_n 50

* PRBS from the rising edge at 165 ns on
Vprbs prbs_source 0 pwl(0 0 162.45n 0 162.55n {vdd})
Rprbs prbs_source prbs_en 1k

Xdut clk data rst_n prbs_en gclk vdd_block vss_block prbs shift_clk ook_gate
Xprbs shift_clk rst_n prbs vdd_block vss_block prbs9

* splitter input stand-in
Vload vdd_block vdd_load 0
XMloadn gclk_load gclk vss_block vss_block sg13_lv_nmos w=1u l=0.13u ng=1
XMloadp gclk_load gclk vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u ng=1

.control
set num_threads=1
save v(vdd_source) v(clk) v(gclk) v(data) v(rst_n) v(prbs_en) i(vvdd) i(vload)
tran 5p 402n 0 50p

let vsupply = v(vdd_source)[0]
let half = vsupply/2
let runt = vsupply/4
let period = 10n
let cycles = 40

* find GCLK and CLK crossings of half VDD between samples
let points = length(time)
let tprev = time[0,points-2]
let tnext = time[1,points-1]
let gclk = v(gclk)
let gprev = gclk[0,points-2]
let gnext = gclk[1,points-1]
let ghigh = gclk gt half
let ghprev = ghigh[0,points-2]
let ghnext = ghigh[1,points-1]
let gfall = (ghprev - ghnext) gt 0.5
let grise = (ghnext - ghprev) gt 0.5
let gcross = tprev + (half - gprev)*(tnext - tprev)/(gnext - gprev - 1e-12)
let clkv = v(clk)
let cprev = clkv[0,points-2]
let cnext = clkv[1,points-1]
let chigh = clkv gt half
let chprev = chigh[0,points-2]
let chnext = chigh[1,points-1]
let cfall = (chprev - chnext) gt 0.5
let ccross = tprev + (half - cprev)*(tnext - tprev)/(cnext - cprev - 1e-12)

* reference model, PRBS9 register Q1 to Q9 at its reset seed
let q1 = 0
let q2 = 0
let q3 = 0
let q4 = 0
let q5 = 0
let q6 = 0
let q7 = 0
let q8 = 0
let q9 = 1

let gclk_errors = 0
let falls_in_windows = 0
let rises_in_windows = 0
let delay_sum = 0
let delay_count = 0
let delay_max = 0

let k = 0
while k < cycles
  let trise = 5n + k*period
  let tfall = trise + period/2
  let tnextrise = trise + period

  * sample the inputs just before each edge
  let before_rise = (time ge trise - 0.5n)*(time le trise)
  let before_fall = (time ge tfall - 0.5n)*(time le tfall)
  let data_bit = vecmax(v(data)*before_rise) gt half
  let reset_bit = vecmax(v(rst_n)*before_rise) gt half
  let select_bit = vecmax(v(prbs_en)*before_rise) gt half
  let shift_enable = vecmax(v(prbs_en)*before_fall) gt half
  let reset_at_fall = vecmax(v(rst_n)*before_fall) gt half

  * expected bit taken at this rising edge
  let chosen = data_bit
  if select_bit > 0.5
    let chosen = q9
  end
  let expected = chosen*reset_bit

  * count GCLK edges in a 1 ns window after each CLK edge
  let rise_window = (tnext ge trise)*(tnext le trise + 1n)
  let fall_window = (tnext ge tfall)*(tnext le tfall + 1n)
  let rises = floor(mean(grise*rise_window)*length(grise) + 0.5)
  let falls = floor(mean(gfall*fall_window)*length(gfall) + 0.5)
  let rises_in_windows = rises_in_windows + rises
  let falls_in_windows = falls_in_windows + falls
  let gclk_errors = gclk_errors + abs(rises - expected) + abs(falls - expected)

  * count a runt, GCLK above a quarter of VDD outside its high phase
  let quiet = (time ge trise)*(time le tnextrise)
  if expected > 0.5
    let quiet = (time ge tfall + 1n)*(time le tnextrise)
  end
  if vecmax(gclk*quiet) > runt
    let gclk_errors = gclk_errors + 1
  end

  * CLK to GCLK falling delay
  if (expected > 0.5) & (abs(falls - 1) < 0.5)
    let clk_window = (tnext ge tfall - 0.5n)*(tnext le tfall + 0.5n)
    let tclk = mean(ccross*cfall*clk_window)*length(cfall)
    let tgclk = mean(gcross*gfall*fall_window)*length(gfall)
    let delay = tgclk - tclk
    let delay_sum = delay_sum + delay
    let delay_count = delay_count + 1
    if delay > delay_max
      let delay_max = delay
    end
  end

  * advance the register model, asynchronous reset first
  let high_phase = (time ge trise)*(time le tfall)
  let low_phase = (time gt tfall)*(time le tnextrise)
  let reset_high = vecmin(v(rst_n)*high_phase + vsupply*(1 - high_phase)) lt half
  let reset_low = vecmin(v(rst_n)*low_phase + vsupply*(1 - low_phase)) lt half
  if reset_high > 0.5
    let q1 = 0
    let q2 = 0
    let q3 = 0
    let q4 = 0
    let q5 = 0
    let q6 = 0
    let q7 = 0
    let q8 = 0
    let q9 = 1
  end
  if (reset_at_fall > 0.5) & (shift_enable > 0.5)
    let feedback = abs(q9 - q5)
    let q9 = q8
    let q8 = q7
    let q7 = q6
    let q6 = q5
    let q5 = q4
    let q4 = q3
    let q3 = q2
    let q2 = q1
    let q1 = feedback
  end
  if reset_low > 0.5
    let q1 = 0
    let q2 = 0
    let q3 = 0
    let q4 = 0
    let q5 = 0
    let q6 = 0
    let q7 = 0
    let q8 = 0
    let q9 = 1
  end

  let k = k + 1
end

* edges outside every window
let gclk_pulses = floor(mean(gfall)*length(gfall) + 0.5)
let all_rises = floor(mean(grise)*length(grise) + 0.5)
let gclk_errors = gclk_errors + abs(gclk_pulses - falls_in_windows) + abs(all_rises - rises_in_windows)

* supply energy of the gate alone over the eight pattern cycles
let supply = -i(vvdd) - i(vload)
let sprev = supply[0,points-2]
let snext = supply[1,points-1]
let pattern = (tnext gt 15n)*(tnext le 95n)
let charge = mean((sprev + snext)/2*(tnext - tprev)*pattern)*length(pattern)

let gclk_delay_ps = delay_sum/delay_count*1e12
let gclk_delay_max_ps = delay_max*1e12
let energy_fj = vsupply*charge/8*1e15
print gclk_pulses
print gclk_errors
print gclk_delay_ps
print gclk_delay_max_ps
print energy_fj
.endc

.end
