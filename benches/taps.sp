dline tap delays

.param bit0=0 bit1=0 bit2=0 bit3=0

* supply
vdd vdd 0 {vdd}

* clock and enable, each through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 7n 100p 100p 9.9n 100n)
rclk clk_src in 50
ven en_src 0 pulse(0 {vdd} 1n 100p 100p 13.9n 100n)
ren en_src en 50

* tap select through kit buffers
vsel0 sel_src0 0 {bit0*vdd}
vsel1 sel_src1 0 {bit1*vdd}
vsel2 sel_src2 0 {bit2*vdd}
vsel3 sel_src3 0 {bit3*vdd}
xbuf0 sel0 sel_src0 vdd 0 sg13g2_buf_1
xbuf1 sel1 sel_src1 vdd 0 sg13g2_buf_1
xbuf2 sel2 sel_src2 vdd 0 sg13g2_buf_1
xbuf3 sel3 sel_src3 vdd 0 sg13g2_buf_1

xdut in sel0 sel1 sel2 sel3 en out vdd 0 dline

* template generator input stand-in: about 5 fF of gates and wire plus a kit inv_1
cload out 0 5f
xload out_b out vdd 0 sg13g2_inv_1

.save v(in) v(out) v(vdd)

.control
let tap_rise = vector(16)
let failed = 0
let t_in_rise = -1
let t_in_fall = -1
let t_out_fall = -1

* run one edge per tap, and clear the line at tap 15 after en has fallen
let k = 0
while k < 16
  let b0 = k % 2
  let b1 = floor(k / 2) % 2
  let b2 = floor(k / 4) % 2
  let b3 = floor(k / 8) % 2
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  echo "running tap $&k"
  if k < 15
    tran 5p 13n 0 10p
  else
    tran 5p 20n 0 10p
  end
  let half = v(vdd)[0] / 2
  let tr = -1
  meas tran tr when v(out)=half rise=1 from=7n
  if tr < 0
    echo "error: no rising edge at out for tap $&k"
    let failed = 1
  end
  let tap_rise[k] = tr
  if k = 0
    let tin = -1
    meas tran tin when v(in)=half rise=1
    let t_in_rise = tin
  end
  if k = 15
    let tinf = -1
    let toutf = -1
    meas tran tinf when v(in)=half fall=1
    meas tran toutf when v(out)=half fall=1 from=17n
    let t_in_fall = tinf
    let t_out_fall = toutf
  end
  let k = k + 1
end

* reduce to figures
if t_in_rise < 0 or t_in_fall < 0 or t_out_fall < 0
  echo "error: a clock or clear edge was not found"
  let failed = 1
end
if failed = 0
  let steps = vector(15)
  let k = 0
  while k < 15
    let steps[k] = tap_rise[k + 1] - tap_rise[k]
    let step_ps = steps[k] * 1e12
    echo "step from tap $&k: $&step_ps ps"
    let k = k + 1
  end
  let delay = (tap_rise[15] - tap_rise[0]) / 15 * 1e12
  let delay_min = vecmin(steps) * 1e12
  let delay_max = vecmax(steps) * 1e12
  let tap0 = (tap_rise[0] - t_in_rise) * 1e12
  let clear = (t_out_fall - t_in_fall) * 1e12
  echo "delay_ps = $&delay"
  echo "delay_min_ps = $&delay_min"
  echo "delay_max_ps = $&delay_max"
  echo "tap0_ps = $&tap0"
  echo "clear_ps = $&clear"
end
.endc
.end
