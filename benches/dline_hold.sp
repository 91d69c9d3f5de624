dline hold with en low

* supplies, the line on its own source
vline vdd_line 0 {vdd}
vdd vdd 0 {vdd}

* one launched edge, then en low with clk high for 480 ns, then clk low
vclk clk_src 0 pulse(0 {vdd} 7n 100p 100p 487.9n 2u)
rclk clk_src in 50
ven en_src 0 pulse(0 {vdd} 1n 100p 100p 13.9n 2u)
ren en_src en 50

* tap 8 through kit buffers
vsel0 sel_src0 0 0
vsel1 sel_src1 0 0
vsel2 sel_src2 0 0
vsel3 sel_src3 0 {vdd}
xbuf0 sel0 sel_src0 vdd 0 sg13g2_buf_1
xbuf1 sel1 sel_src1 vdd 0 sg13g2_buf_1
xbuf2 sel2 sel_src2 vdd 0 sg13g2_buf_1
xbuf3 sel3 sel_src3 vdd 0 sg13g2_buf_1

xdut in sel0 sel1 sel2 sel3 en out vdd_line 0 dline

* template generator input stand-in: about 5 fF of gates and wire plus a kit inv_1
cload out 0 5f
xload out_b out vdd 0 sg13g2_inv_1

.save v(vdd_line) i(vline) v(out)
.save v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.tdum)
.save v(xdut.xs0.m) v(xdut.xs0.a) v(xdut.xs0.b) v(xdut.xs1.m) v(xdut.xs1.a) v(xdut.xs1.b) v(xdut.xs2.m) v(xdut.xs2.a) v(xdut.xs2.b) v(xdut.xs3.m) v(xdut.xs3.a) v(xdut.xs3.b) v(xdut.xs4.m) v(xdut.xs4.a) v(xdut.xs4.b) v(xdut.xs5.m) v(xdut.xs5.a)
.save v(xdut.xs5.b) v(xdut.xs6.m) v(xdut.xs6.a) v(xdut.xs6.b) v(xdut.xs7.m) v(xdut.xs7.a) v(xdut.xs7.b) v(xdut.xs8.m) v(xdut.xs8.a) v(xdut.xs8.b) v(xdut.xs9.m) v(xdut.xs9.a) v(xdut.xs9.b) v(xdut.xs10.m) v(xdut.xs10.a) v(xdut.xs10.b) v(xdut.xs11.m)
.save v(xdut.xs11.a) v(xdut.xs11.b) v(xdut.xs12.m) v(xdut.xs12.a) v(xdut.xs12.b) v(xdut.xs13.m) v(xdut.xs13.a) v(xdut.xs13.b) v(xdut.xs14.m) v(xdut.xs14.a) v(xdut.xs14.b) v(xdut.xs15.m) v(xdut.xs15.a) v(xdut.xs15.b) v(xdut.xs16.m) v(xdut.xs16.a) v(xdut.xs16.b)

.control
echo "running 700 ns with en low after one edge"
tran 0.5n 700n 0 1n

* check that the edge was launched
let supply = v(vdd_line)[0]
let half = supply / 2
let t_launch = -1
meas tran t_launch when v(out)=half rise=1
if t_launch < 0
  echo "error: no edge reached out"
  quit
end

* supply current with clk high, then low
let off_high = -1
let off_low = -1
meas tran off_high avg i(vline) from=395n to=495n
meas tran off_low avg i(vline) from=600n to=700n
let off_ua = -off_high * 1e6
let off_clk_low_ua = -off_low * 1e6

* line nodes against their rails at the end of the clk-high hold
let t_end = 494n
let at_high = length(time) - 1
let k = 0
while time[k] < t_end
  let k = k + 1
end
let at_high = k
  let drift = 0
  foreach node t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tdum
    let level = v(xdut.$node)[$&at_high]
    let dist = min(level, supply - level)
    if dist > drift
      let drift = dist
    end
  end
  foreach node xs0.m xs0.a xs0.b xs1.m xs1.a xs1.b xs2.m xs2.a xs2.b xs3.m xs3.a xs3.b xs4.m xs4.a xs4.b xs5.m xs5.a
    let level = v(xdut.$node)[$&at_high]
    let dist = min(level, supply - level)
    if dist > drift
      let drift = dist
    end
  end
  foreach node xs5.b xs6.m xs6.a xs6.b xs7.m xs7.a xs7.b xs8.m xs8.a xs8.b xs9.m xs9.a xs9.b xs10.m xs10.a xs10.b xs11.m
    let level = v(xdut.$node)[$&at_high]
    let dist = min(level, supply - level)
    if dist > drift
      let drift = dist
    end
  end
  foreach node xs11.a xs11.b xs12.m xs12.a xs12.b xs13.m xs13.a xs13.b xs14.m xs14.a xs14.b xs15.m xs15.a xs15.b xs16.m xs16.a xs16.b
    let level = v(xdut.$node)[$&at_high]
    let dist = min(level, supply - level)
    if dist > drift
      let drift = dist
    end
  end
  let hold_drift_mv = drift * 1e3

* and at the end of the clk-low hold
let at_low = length(time) - 1
  let drift = 0
  foreach node t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tdum
    let level = v(xdut.$node)[$&at_low]
    let dist = min(level, supply - level)
    if dist > drift
      let drift = dist
    end
  end
  foreach node xs0.m xs0.a xs0.b xs1.m xs1.a xs1.b xs2.m xs2.a xs2.b xs3.m xs3.a xs3.b xs4.m xs4.a xs4.b xs5.m xs5.a
    let level = v(xdut.$node)[$&at_low]
    let dist = min(level, supply - level)
    if dist > drift
      let drift = dist
    end
  end
  foreach node xs5.b xs6.m xs6.a xs6.b xs7.m xs7.a xs7.b xs8.m xs8.a xs8.b xs9.m xs9.a xs9.b xs10.m xs10.a xs10.b xs11.m
    let level = v(xdut.$node)[$&at_low]
    let dist = min(level, supply - level)
    if dist > drift
      let drift = dist
    end
  end
  foreach node xs11.a xs11.b xs12.m xs12.a xs12.b xs13.m xs13.a xs13.b xs14.m xs14.a xs14.b xs15.m xs15.a xs15.b xs16.m xs16.a xs16.b
    let level = v(xdut.$node)[$&at_low]
    let dist = min(level, supply - level)
    if dist > drift
      let drift = dist
    end
  end
  let hold_drift_clk_low_mv = drift * 1e3

echo "hold_drift_mv = $&hold_drift_mv"
echo "off_ua = $&off_ua"
echo "hold_drift_clk_low_mv = $&hold_drift_clk_low_mv"
echo "off_clk_low_ua = $&off_clk_low_ua"
.endc
.end
