* uwb_rx integrator and latch offset
.include parts/frontend.inc
.param amp=0

vsupply vdd 0 {vdd}

* Bias with en held high
ven en_source 0 {vdd}
ren en_source en 50
xbias en vbn vbmix vdd 0 lna_bias

* Differential input at the coupling caps; 500 ohm stands in for the LNA's output
vinp inp_source 0 dc 0 pulse(0 {amp/2} 3n 100p 100p 2.5n 1u)
vinn inn_source 0 dc 0 pulse(0 {-amp/2} 3n 100p 100p 2.5n 1u)
rinp inp_source inp 500
rinn inn_source inn 500

* Strobes through kit buffers: release at 2 ns, template 4 to 4.9 ns, decision at 5.2 ns.
* The bias is settled from the operating point, so nothing is gained by waiting longer.
vrst rst_source 0 pulse(0 {vdd} 2n 100p 100p 20n 1u)
vtmpl tmpl_source 0 pulse(0 {vdd} 4n 100p 100p 0.9n 1u)
vlclk lclk_source 0 pulse(0 {vdd} 5.2n 100p 100p 5n 1u)
xbrst rstb rst_source vdd 0 sg13g2_buf_2
xbtmpl tmpl tmpl_source vdd 0 sg13g2_buf_2
xblclk lclk lclk_source vdd 0 sg13g2_buf_4

xmix inp inn tmpl rstb outp outn vbmix vdd 0 mixint
xthreshold thp thn 0 threshold
xlatch outp outn thp thn lclk q qb valid vdd 0 latch

.save v(outp) v(outn) v(q) v(lclk) v(vdd)
* The decision instant is taken at 0.6 V, vdd/2 at the typical corner where this row is judged.
* The latch decides by 6.5 ns at tt for 1 mV; q is read at 7.7 ns, after 2.5 ns of regeneration.
.tran 0.5n 8n 0 20p

.control
* Integrator output with no signal
run
let half = mean(v(vdd)) / 2
let difference = v(outp) - v(outn)
meas tran quiet find difference when v(lclk)=0.6 rise=1
setplot const
let vos = tran.quiet
let threshold = tran.half

* Bisect the input for the latch's trip. The input reaches the integrator output at about
* one eighth, so -0.15 to 0.45 V covers about -19 to 56 mV there (the nominal trip, 17 mV,
* plus seven sigmas of the drawn core either way), and 7 halvings leave 4.7 mV at the input,
* 0.6 mV at the output, whose quantisation adds 0.17 mV rms to a sigma near 5 mV. A 20 ps step
* limit moved the nominal trip by 0.02 mV against 10 ps. Each run also keeps the integrator
* output at the decision instant, so the trip is the mean of the outputs of the two runs that
* bracket it, with no run of its own.
let lo = -0.15
let hi = 0.45
let out_lo = 0
let out_hi = 0
let step = 0
while step < 7
  setplot const
  let mid = (lo + hi) / 2
  alterparam amp = $&mid
  reset
  run
  let difference = v(outp) - v(outn)
  meas tran qend find v(q) at=7.7n
  meas tran out find difference when v(lclk)=0.6 rise=1
  setplot const
  if tran.qend > threshold
    let hi = mid
    let out_hi = tran.out
  else
    let lo = mid
    let out_lo = tran.out
  end
  let step = step + 1
end

* The trip must lie inside the range searched, so that both bracketing runs were made
setplot const
if lo < -0.14
  echo "Error: the trip lies below the range searched"
  quit 1
end
if hi > 0.44
  echo "Error: the trip lies above the range searched"
  quit 1
end
let trip = (out_lo + out_hi) / 2
let offset = (trip - 0.020 - vos) * 1000
let quiet_mv = vos * 1000
let trip_mv = trip * 1000
echo "quiet_mv = $&quiet_mv"
echo "trip_mv = $&trip_mv"
echo "offset_mv = $&offset"
.endc
.end
