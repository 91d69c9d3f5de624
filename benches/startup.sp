Integrator bias reference start-up from a supply ramp
.param ramp=1u toggle=0

vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* Enable through 50 ohm, pulsed at 1 Mb/s when toggle is set
ven en_source 0 pulse(0 {vdd*toggle} 0.3u 100p 100p 14n 1u)
ren en_source en 50

xbias en vbn vbmix vdd 0 lna_bias

.save v(vbmix) v(vdd) v(xbias.csrc1)
.tran 10n 30u 0 50n

.control
* Settled level from the operating point at full supply
op
let drop = v(vdd) - v(xbias.csrc1)
if drop < 0.05
  echo "Error: the reference is off in the operating point"
  quit 1
end
setplot const
let settled = op1.vbmix
let failed = 0

* Ramp 1 us and 10 us with en low, then 1 us with en toggling
foreach case 1 2 3
  if $case = 1
    alterparam ramp = 1u
    alterparam toggle = 0
    set label = ramp_1us
  end
  if $case = 2
    alterparam ramp = 10u
    alterparam toggle = 0
    set label = ramp_10us
  end
  if $case = 3
    alterparam ramp = 1u
    alterparam toggle = 1
    set label = toggled
  end
  reset
  tran 10n 30u 0 50n
  let core = v(vdd) - v(xbias.csrc1)
  let vb_end = -1
  let core_end = -1
  meas tran vb_end find v(vbmix) at=29.9u
  meas tran core_end find core at=29.9u
  if vb_end < 0 | core_end < 0
    echo "Error: a measure is missing in case $case"
    quit 1
  end
  let low = const.settled - 0.005
  let t_start = -1
  meas tran t_start when v(vbmix)=$&low rise=1
  let start_us = t_start*1e6
  let miss = abs(vb_end - const.settled)
  if miss > 0.005 | core_end < 0.05 | t_start < 0
    echo "case $label did not start"
    setplot const
    let failed = failed + 1
  else
    echo "start_us_$label = $&start_us"
  end
end
setplot const
let vbmix_mv = settled*1e3
echo "vbmix_mv = $&vbmix_mv"
echo "failed_starts = $&failed"
.endc
.end
