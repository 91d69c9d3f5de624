LNA gain settling after the enable edge

.include parts/frontend.inc

* Two copies of the LNA, its bias and the correlator, each with its own enable: from power-up with
* the holds empty (suffix p), and from a long off state (suffix l, the operating point with en low).
* Each is judged against its own settled amplitude, so a mismatch run compares a part with itself.

* supplies, one a block
vlna vdd_lna 0 {vdd}
vbias vdd_bias 0 {vdd}
vmix vdd_mix 0 {vdd}
vlogic vdd_logic 0 {vdd}

* source network of each copy, 400 MHz sine of 30 mVpp differential EMF
vsp emfp 0 sin(0 7.5m 400e6)
vsn emfn 0 sin(0 -7.5m 400e6)
xlegpp emfp rfp_p 0 rf_leg
xlegnp emfn rfn_p 0 rf_leg
xlegpl emfp rfp_l 0 rf_leg
xlegnl emfn rfn_l 0 rf_leg

* power-up: a long first cycle, then 1 us off before each edge
ven_p en_src_p 0 pwl(0 0 1n 0 1.1n {vdd} 151n {vdd} 151.1n 0 1151n 0 1151.1n {vdd} 1165n {vdd} 1165.1n 0
+ 2165n 0 2165.1n {vdd} 2260n {vdd})
ren_p en_src_p en_p 50

* long off state: three 14 ns enables at 1 Mb/s through a kit buffer, 100 ps input edges, then en
* held high for the reference
ven_l en_src_l 0 pwl(0 0 10n 0 10.1n {vdd} 24n {vdd} 24.1n 0 1010n 0 1010.1n {vdd} 1024n {vdd} 1024.1n 0
+ 2010n 0 2010.1n {vdd} 2024n {vdd} 2024.1n 0 2100n 0 2100.1n {vdd} 2260n {vdd})
xben_l en_l en_src_l vdd_logic 0 sg13g2_buf_2

* integrators held in precharge, templates off
vtm tmpl_src 0 0
rtm tmpl_src tmpl 50
vrs rstb_src 0 0
rrs rstb_src rstb 50

xbias_p en_p vbn_p vbmix_p vdd_bias 0 lna_bias
xlna_p rfp_p rfn_p outp_p outn_p vbn_p en_p vdd_lna 0 lna
xmix_p outp_p outn_p tmpl rstb intp_p intn_p vbmix_p vdd_mix 0 mixint

xbias_l en_l vbn_l vbmix_l vdd_bias 0 lna_bias
xlna_l rfp_l rfn_l outp_l outn_l vbn_l en_l vdd_lna 0 lna
xmix_l outp_l outn_l tmpl rstb intp_l intn_l vbmix_l vdd_mix 0 mixint

* No latch: the integrators are held in precharge, so their outputs sit at the supply whatever loads
* them, and the latch's 117 drawn devices cost 60 % of a copy's run. Without it the tt figures of the
* power-up copy moved by 0.002 dB (gain error), 0.004 mV (LNA gate step) and 0.009 mV (integrator
* gate step).

* power-up with the held biases and the gate networks empty; the long off copy starts from its
* operating point
.ic v(vbn_p)=0 v(vbmix_p)=0 v(xlna_p.gp)=0 v(xlna_p.gn)=0 v(xmix_p.gp)=0 v(xmix_p.gn)=0

.save v(outp_p) v(outn_p) v(xlna_p.gp) v(xlna_p.gn) v(xmix_p.gp) v(xmix_p.gn)
.save v(outp_l) v(outn_l) v(en_l) v(vbn_l) v(vdd_logic)
* 50 ps is 50 points a cycle of the 400 MHz tone; against 20 ps it moved the gain error at tt by
* 0.009 dB and took less than half the time, most of it spent in the 1 us off times
.tran 50p 2260n 0 50p

.control
run
let period = 2.5e-9
let cosine = cos(2*pi*400e6*time)
let sine = sin(2*pi*400e6*time)
let wout = v(outp_p) - v(outn_p)
let wsin = wout*sine
let wcos = wout*cosine
let lout = v(outp_l) - v(outn_l)
let lsin = lout*sine
let lcos = lout*cosine
let gate_cm = (v(xlna_p.gp) + v(xlna_p.gn))/2
let mix_cm = (v(xmix_p.gp) + v(xmix_p.gn))/2

* A failed meas keeps the value set just before it, so every result starts at a value
* no waveform can give and is checked against it.
let missing = 1e6

* long off copy: amplitude with en held high, ten cycles from 120 ns after the last edge
let h_sin = missing
let h_cos = missing
let h_vbn = missing
meas tran h_sin integ lsin from=2220n to=2245n
meas tran h_cos integ lcos from=2220n to=2245n
meas tran h_vbn avg v(vbn_l) from=2220n to=2245n
if h_sin = missing | h_cos = missing | h_vbn = missing
  echo "error: held amplitude not measured"
  quit 1
end
let amp_held = 2/(10*period)*sqrt(h_sin^2 + h_cos^2)
if amp_held < 1e-3
  echo "error: no output with en held high"
  quit 1
end

* power-up copy: settled amplitude late in the third cycle
let edge3 = 2165.05e-9
let ta = edge3 + 80e-9
let tb = ta + period
let s_sin = missing
let s_cos = missing
let g_set = missing
let m_set = missing
meas tran s_sin integ wsin from=$&ta to=$&tb
meas tran s_cos integ wcos from=$&ta to=$&tb
meas tran g_set avg gate_cm from=$&ta to=$&tb
meas tran m_set avg mix_cm from=$&ta to=$&tb
if s_sin = missing | s_cos = missing | g_set = missing | m_set = missing
  echo "error: settled window not measured"
  quit 1
end
let amp_settled = 2/period*sqrt(s_sin^2 + s_cos^2)
if amp_settled < 1e-3
  echo "error: no output at the settled window"
  quit 1
end

* power-up copy: one cycle from 5 ns after the third edge
let ta = edge3 + 5e-9
let tb = ta + period
let e_sin = missing
let e_cos = missing
let g_early = missing
meas tran e_sin integ wsin from=$&ta to=$&tb
meas tran e_cos integ wcos from=$&ta to=$&tb
meas tran g_early avg gate_cm from=$&ta to=$&tb
if e_sin = missing | e_cos = missing | g_early = missing
  echo "error: window at 5 ns not measured"
  quit 1
end
let amp_early = 2/period*sqrt(e_sin^2 + e_cos^2)
let duty_error_db = abs(db(amp_early/amp_settled))
let gate_step_mv = abs(g_early - g_set)*1e3

* integrator gates when the first template can start
let ta = edge3 + 6.5e-9
let tb = ta + period
let m_early = missing
meas tran m_early avg mix_cm from=$&ta to=$&tb
if m_early = missing
  echo "error: integrator gates not measured"
  quit 1
end
let mix_gate_step_mv = abs(m_early - m_set)*1e3

* Slide a one-cycle window over the first 40 ns of the third cycle, and
* take the settling time as the start of the first window after which
* every window is within 1 dB of settled.
let step = 0.1e-9
let settle = 0
let k = 0
while k <= 400
  let ta = edge3 + k*step
  let tb = ta + period
  let w_sin = missing
  let w_cos = missing
  meas tran w_sin integ wsin from=$&ta to=$&tb
  meas tran w_cos integ wcos from=$&ta to=$&tb
  if w_sin = missing | w_cos = missing
    echo "error: settling window not measured"
    quit 1
  end
  let amp = 2/period*sqrt(w_sin^2 + w_cos^2)
  if abs(db(amp/amp_settled)) > 1
    let settle = (k + 1)*step
  end
  let k = k + 1
end
if settle > 40e-9
  echo "error: gain not within 1 dB by 40 ns"
  quit 1
end
let settle_ns = settle*1e9

* power-up copy: cold wake-up, first cycle
let edge1 = 1.05e-9
let wake = -1
let k = 0
while k < 56
  let ta = edge1 + k*period
  let tb = ta + period
  let c_sin = missing
  let c_cos = missing
  meas tran c_sin integ wsin from=$&ta to=$&tb
  meas tran c_cos integ wcos from=$&ta to=$&tb
  if c_sin = missing | c_cos = missing
    echo "error: cold wake-up window not measured"
    quit 1
  end
  let amp = 2/period*sqrt(c_sin^2 + c_cos^2)
  if abs(db(amp/amp_settled)) > 1
    let wake = -1
  else
    if wake < 0
      let wake = k*period
    end
  end
  let k = k + 1
end
if wake < 0
  echo "cold wake-up not reached within the first cycle"
  quit 1
end
let wake_cold_ns = (wake + period)*1e9

* long off copy: the hold as the off state leaves it, before the first edge
let l_vbn = missing
meas tran l_vbn find v(vbn_l) at=5n
if l_vbn = missing
  echo "error: off-state vbn not measured"
  quit 1
end

* Long off copy: judge each of the three enables over every one-cycle window that starts
* 5 ns or more after the rise of en and ends before its fall, in 0.25 ns steps.
let half = mean(v(vdd_logic))/2
let first_error_db = missing
let second_error_db = missing
let third_error_db = missing
let n = 1
while n <= 3
  let t_rise = missing
  let t_fall = missing
  meas tran t_rise when v(en_l)=$&half rise=$&n
  meas tran t_fall when v(en_l)=$&half fall=$&n
  if t_rise = missing | t_fall = missing | t_fall < t_rise + 12e-9
    echo "error: enable $&n of the long off copy not found"
    quit 1
  end
  let worst = 0
  let windows = 0
  let ta = t_rise + 5e-9
  while ta + period <= t_fall
    let tb = ta + period
    let l_sin = missing
    let l_cos = missing
    meas tran l_sin integ lsin from=$&ta to=$&tb
    meas tran l_cos integ lcos from=$&ta to=$&tb
    if l_sin = missing | l_cos = missing
      echo "error: window of enable $&n not measured"
      quit 1
    end
    let amp = 2/period*sqrt(l_sin^2 + l_cos^2)
    let window_error = abs(db(amp/amp_held))
    if window_error > worst
      let worst = window_error
    end
    let windows = windows + 1
    let ta = ta + 0.25e-9
  end
  if windows < 20
    echo "error: enable $&n of the long off copy gave $&windows windows"
    quit 1
  end
  if n = 1
    let first_error_db = worst
  end
  if n = 2
    let second_error_db = worst
  end
  if n = 3
    let third_error_db = worst
  end
  let n = n + 1
end
let long_off_error_db = first_error_db
if second_error_db > long_off_error_db
  let long_off_error_db = second_error_db
end
if third_error_db > long_off_error_db
  let long_off_error_db = third_error_db
end

let gain_error_db = long_off_error_db
if duty_error_db > gain_error_db
  let gain_error_db = duty_error_db
end
let out_amp_mv = amp_settled*1e3
let held_amp_mv = amp_held*1e3
let vbn_off_mv = l_vbn*1e3
let vbn_held_mv = h_vbn*1e3

echo "gain_error_db = $&gain_error_db"
echo "duty_error_db = $&duty_error_db"
echo "long_off_error_db = $&long_off_error_db"
echo "first_error_db = $&first_error_db"
echo "second_error_db = $&second_error_db"
echo "third_error_db = $&third_error_db"
echo "settle_ns = $&settle_ns"
echo "wake_cold_ns = $&wake_cold_ns"
echo "gate_step_mv = $&gate_step_mv"
echo "mix_gate_step_mv = $&mix_gate_step_mv"
echo "out_amp_mv = $&out_amp_mv"
echo "held_amp_mv = $&held_amp_mv"
echo "vbn_off_mv = $&vbn_off_mv"
echo "vbn_held_mv = $&vbn_held_mv"
.endc
.end
