LNA gain settling after the enable edge

.include parts/frontend.inc

vlna vdd_lna 0 {vdd}
vbias vdd_bias 0 {vdd}
vmix vdd_mix 0 {vdd}

* source network, 400 MHz sine of 30 mVpp differential EMF
vsp emfp 0 sin(0 7.5m 400e6)
vsn emfn 0 sin(0 -7.5m 400e6)
rsp emfp sp1 50
rsn emfn sn1 50
lbp sp1 sp2 1.5n
lbn sn1 sn2 1.5n
rbp sp2 rfp 0.38
rbn sn2 rfn 0.38
cpp rfp 0 0.2p
cpn rfn 0 0.2p

* enable: a long first cycle from power-up, then 1 us off before each edge
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd} 151n {vdd} 151.1n 0 1151n 0 1151.1n {vdd} 1165n {vdd} 1165.1n 0
+ 2165n 0 2165.1n {vdd} 2260n {vdd})
ren en_src en 50

* integrator held in precharge, templates off
vtm tmpl_src 0 0
rtm tmpl_src tmpl 50
vrs rstb_src 0 0
rrs rstb_src rstb 50

xbias en vbn vbmix vdd_bias 0 lna_bias
xlna rfp rfn outp outn vbn en vdd_lna 0 lna
xmix outp outn tmpl rstb intp intn vbmix vdd_mix 0 mixint

* No latch: the integrator is held in precharge, so its outputs sit at the supply whatever loads
* them, and the latch's 117 drawn devices cost 60 % of this run. Without it the tt figures moved by
* 0.002 dB (gain error), 0.004 mV (LNA gate step) and 0.009 mV (integrator gate step).

* power-up with the held biases and the gate networks empty
.ic v(vbn)=0 v(vbmix)=0 v(xlna.gp)=0 v(xlna.gn)=0 v(xmix.gp)=0 v(xmix.gn)=0

.save v(outp) v(outn) v(xlna.gp) v(xlna.gn) v(xmix.gp) v(xmix.gn) v(vbn)
* 50 ps is 50 points a cycle of the 400 MHz tone; against 20 ps it moved the gain error at tt by
* 0.009 dB and took less than half the time, most of it spent in the two 1 us off times
.tran 50p 2260n 0 50p

.control
run
let period = 2.5e-9
let wout = v(outp) - v(outn)
let wsin = wout*sin(2*pi*400e6*time)
let wcos = wout*cos(2*pi*400e6*time)
let gate_cm = (v(xlna.gp) + v(xlna.gn))/2
let mix_cm = (v(xmix.gp) + v(xmix.gn))/2

* A failed meas keeps the value set just before it, so every result starts at a value
* no waveform can give and is checked against it.
let missing = 1e6

* settled amplitude late in the third cycle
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

* one cycle from 5 ns after the third edge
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
let gain_error_db = abs(db(amp_early/amp_settled))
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

* cold wake-up, first cycle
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
let out_amp_mv = amp_settled*1e3

echo "gain_error_db = $&gain_error_db"
echo "settle_ns = $&settle_ns"
echo "wake_cold_ns = $&wake_cold_ns"
echo "gate_step_mv = $&gate_step_mv"
echo "mix_gate_step_mv = $&mix_gate_step_mv"
echo "out_amp_mv = $&out_amp_mv"
.endc
.end
