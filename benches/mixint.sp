Correlator discharge rate and gate step after an enable edge
.include parts/frontend.inc
.param amp=0 phase=0

vsupply vdd 0 {vdd}

* Source legs, quiet unless amp is set
vemfp emfp 0 sin(0 {amp/4} 400e6 0 0 {phase})
vemfn emfn 0 sin(0 {-amp/4} 400e6 0 0 {phase})
xlegp emfp rfp 0 rf_leg
xlegn emfn rfn 0 rf_leg

* Enable: a 1.5 us first cycle from power-up, a 14 ns cycle, then the judged edge, each after 1 us off
ven en_source 0 pwl(0 0 1n 0 1.1n {vdd} 1501n {vdd} 1501.1n 0 2501n 0 2501.1n {vdd} 2515n {vdd} 2515.1n 0
+ 3515n 0 3515.1n {vdd} 3529n {vdd} 3529.1n 0)
ren en_source en 50

* Strobes through kit buffers: release 6 ns after the judged edge, tap 0's template 0.5 ns later, latch 0.2 ns after it.
* A first strobe late in the power-up cycle, where the LNA and its bias have settled, gives the settled rate.
vrst rst_source 0 pwl(0 0 1450n 0 1450.1n {vdd} 1460n {vdd} 1460.1n 0 3521n 0 3521.1n {vdd} 3550n {vdd} 3550.1n 0)
vtmpl tmpl_source 0 pwl(0 0 1450.6n 0 1450.7n {vdd} 1451.6n {vdd} 1451.7n 0 3521.6n 0 3521.7n {vdd} 3522.6n {vdd} 3522.7n 0)
vlclk lclk_source 0 pwl(0 0 1451.8n 0 1451.9n {vdd} 1460n {vdd} 1460.1n 0 3522.8n 0 3522.9n {vdd} 3550n {vdd} 3550.1n 0)
xbrst rstb rst_source vdd 0 sg13g2_buf_2
xbtmpl tmpl tmpl_source vdd 0 sg13g2_buf_2
xblclk lclk lclk_source vdd 0 sg13g2_buf_4

xbias en vbn vbmix vdd 0 lna_bias
xlna rfp rfn lnap lnan vbn en vdd 0 lna
xmix lnap lnan tmpl rstb intp intn vbmix vdd 0 mixint
xthreshold thp thn 0 threshold
xlatch intp intn thp thn lclk q qb valid vdd 0 latch

* Power-up with the LNA hold and its input gates empty
.ic v(vbn)=0 v(xlna.gp)=0 v(xlna.gn)=0

.save v(vdd) v(intp) v(intn) v(xmix.gp) v(xmix.gn) v(tmpl) v(vbmix) v(lnap) v(lnan)
.tran 0.1n 3535n 0 0.1n

.control
run
let half = mean(v(vdd))/2
let cm = (v(intp) + v(intn))/2
let gate = (v(xmix.gp) + v(xmix.gn))/2

* Settled slope, inside the strobe of the power-up cycle
let s_on = -1
let s_off = -1
meas tran s_on when v(tmpl)=$&half rise=1 from=1400n
meas tran s_off when v(tmpl)=$&half fall=1 from=1400n
if s_on < 1.45e-6 | s_off < s_on
  echo "Error: no template in the power-up cycle"
  quit 1
end
let ta = s_on + 0.2e-9
let tb = s_off - 0.2e-9
let cs_a = -1
let cs_b = -1
meas tran cs_a find cm at=$&ta
meas tran cs_b find cm at=$&tb
let rate_settled_mv_ns = (cs_a - cs_b)/(tb - ta)*1e-6

* Template edges after the judged enable edge
let t_on = -1
let t_off = -1
meas tran t_on when v(tmpl)=$&half rise=1 from=3515n
meas tran t_off when v(tmpl)=$&half fall=1 from=3515n
if t_on < 3.52e-6 | t_off < t_on
  echo "Error: no template after the judged edge"
  quit 1
end

* Slope of the common mode inside the template
let ta = t_on + 0.2e-9
let tb = t_off - 0.2e-9
let cm_a = -1
let cm_b = -1
meas tran cm_a find cm at=$&ta
meas tran cm_b find cm at=$&tb
let rate_mv_ns = (cm_a - cm_b)/(tb - ta)*1e-6

* Common-mode drop over the template, from its start to just after its end
let tc = t_on - 0.05e-9
let td = t_off + 0.15e-9
let cm_c = -1
let cm_d = -1
meas tran cm_c find cm at=$&tc
meas tran cm_d find cm at=$&td
let cm_drop_mv = (cm_c - cm_d)*1e3

* Discharge gates as the template starts against their level late in the off time, where the bias has settled
let te = t_on - 0.3e-9
let gate_on = -1
let gate_set = -1
meas tran gate_on avg gate from=$&te to=$&t_on
meas tran gate_set avg gate from=3465n to=3514n
let gate_step_mv = (gate_on - gate_set)*1e3
let gate_step_abs_mv = abs(gate_step_mv)

if cs_a < 0 | cs_b < 0 | cm_a < 0 | cm_b < 0 | cm_c < 0 | cm_d < 0 | gate_on < 0 | gate_set < 0
  echo "Error: a measure is missing"
  quit 1
end
echo "rate_mv_ns = $&rate_mv_ns"
echo "rate_settled_mv_ns = $&rate_settled_mv_ns"
echo "cm_drop_mv = $&cm_drop_mv"
echo "gate_step_mv = $&gate_step_mv"
echo "gate_step_abs_mv = $&gate_step_abs_mv"
.endc
.end
