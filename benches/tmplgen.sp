tmplgen template width and delays

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* in: rail-to-rail edge of 80 ps through 50 ohm, like the delay line's mux
Vin in_src 0 pulse(0 {vdd} 1n 80p 80p 5n 20n)
Rin in_src in 50

Xdut in tmpl done vdd vss tmplgen

* tmpl load: stand-in for the two integrator switch gates, 20 fF in all
Ctmpl tmpl 0 20f

* done load: seq with clk high, and its lclk clocking a latch
Vclk clk 0 {vdd}
Xseq clk done rstb lclk vdd vss seq
Crstb rstb 0 10f
Vref vdd ref dc 50m
Xlatch ref ref ref ref lclk q qb valid vdd vss latch

.save v(vdd) v(in) v(tmpl) v(done) v(xdut.slow)

.control
set num_threads=1
tran 5p 10n 0 10p
let half = v(vdd)[0] / 2
meas tran tin when v(in)=$&half rise=1
meas tran tup when v(tmpl)=$&half rise=1
meas tran tdown when v(tmpl)=$&half fall=1
meas tran tdone when v(done)=$&half rise=1
meas tran tinfall when v(in)=$&half fall=1
meas tran tclear when v(done)=$&half fall=1
meas tran slowtop find v(xdut.slow) at=9.9n
let width = (tdown - tup) * 1e12
let delay = (tup - tin) * 1e12
let lag = (tdone - tdown) * 1e12
let clear = (tclear - tinfall) * 1e12
echo "tw_ps = $&width"
echo "tmpl_delay_ps = $&delay"
echo "done_lag_ps = $&lag"
echo "clear_ps = $&clear"
if slowtop < 1.8 * half
  echo "error: delay node not reset after in fell"
end
.endc

.end
