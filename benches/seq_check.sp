seq arming and clearing

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* clk: 100 ns bit, rises at 6 ns, falls at 50 ns, through 50 ohm with 100 ps edges
Vclk clk_src 0 pulse(0 {vdd} 6n 100p 100p 43.9n 100n)
Rclk clk_src clk 50

* done: a set inside the bit, a set while clk is low, and a done held high across the clk rise
Vdone done_src 0 pwl(0 0 8n 0 8.1n {vdd} 51n {vdd} 51.1n 0 60n 0 60.1n {vdd} 62n {vdd} 62.1n 0
+ 104n 0 104.1n {vdd} 120n {vdd} 120.1n 0 125n 0 125.1n {vdd} 151n {vdd} 151.1n 0)
Rdone done_src done 50

Xdut clk done rstb lclk vdd vss seq

* loads: precharge gates stand-in on rstb, the latch on lclk
Crstb rstb 0 10f
Vref vdd ref dc 50m
Xlatch ref ref ref ref lclk q qb valid vdd vss latch

.save v(vdd) v(clk) v(done) v(rstb) v(lclk)

.control
set num_threads=1
tran 10p 170n 0 10p
let half = v(vdd)[0] / 2

* time the set, the release and the clear
meas tran tdone when v(done)=$&half rise=1
meas tran tlclk when v(lclk)=$&half rise=1
meas tran tclk when v(clk)=$&half rise=1
meas tran trstb when v(rstb)=$&half rise=1
meas tran tclkfall when v(clk)=$&half fall=1
meas tran tclear when v(lclk)=$&half fall=1
let lclkdelay = (tlclk - tdone) * 1e12
let rstbdelay = (trstb - tclk) * 1e12
let clear = (tclear - tclkfall) * 1e12
echo "lclk_delay_ps = $&lclkdelay"
echo "rstb_delay_ps = $&rstbdelay"
echo "lclk_clear_ps = $&clear"

* count lclk highs where no done edge inside clk high allows one
let false = 0
meas tran low1 max v(lclk) from=0 to=8n
meas tran low2 max v(lclk) from=50.5n to=125n
meas tran low3 max v(lclk) from=150.5n to=170n
if low1 > half
  let false = false + 1
end
if low2 > half
  let false = false + 1
end
if low3 > half
  let false = false + 1
end
echo "false_lclk = $&false"

* count sets that did not come
let missed = 0
meas tran high1 min v(lclk) from=9n to=49.5n
meas tran high2 min v(lclk) from=126n to=149.5n
if high1 < half
  let missed = missed + 1
end
if high2 < half
  let missed = missed + 1
end
echo "missed_lclk = $&missed"
.endc

.end
