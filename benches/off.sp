* uwb_rx off-state current
.include ../spice/uwb_rx.spice
.include parts/frontend.inc

* Supplies, split by block group
vsupply vdd 0 {vdd}
vlna vdd_lna 0 {vdd}
vbias vdd_bias 0 {vdd}
vmix vdd_mix 0 {vdd}
vdyn vdd_dyn 0 {vdd}

* Power-up with en high for 300 ns, then one bit at 1 Mb/s from 1 us
ven en_source 0 pwl(0 0 100p {vdd} 300n {vdd} 300.1n 0 1000n 0 1000.1n {vdd} 1014n {vdd} 1014.1n 0)
ren en_source en 50
vclk clk_source 0 pwl(0 0 1006n 0 1006.1n {vdd} 1500n {vdd} 1500.1n 0)
rclk clk_source clk 50

* Quiet input, tap 8
xthreshold thp thn 0 threshold
vemfp emfp 0 0
vemfn emfn 0 0
xlegp emfp rfp 0 rf_leg
xlegn emfn rfn 0 rf_leg
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 {vdd}
xdut rfp rfn en clk thp thn sel0 sel1 sel2 sel3 q valid vdd_lna vdd_bias vdd_mix vdd_dyn 0 uwb_rx_core

.save i(vlna) i(vbias) i(vmix) i(vdyn)
.tran 0.5n 2u 0 1n

.control
run

* Sum the receiver's supplies
let total = -(i(vlna) + i(vbias) + i(vmix) + i(vdyn))
let lna = -i(vlna)

* Take the settled LNA current, then the off current with clk high after a launched edge, then clk low
meas tran lna_on avg lna from=250n to=290n
meas tran clk_high avg total from=1.40u to=1.49u
meas tran clk_low avg total from=1.90u to=1.99u

let on_ma = lna_on * 1e3
let high_ua = clk_high * 1e6
let low_ua = clk_low * 1e6
let worst = clk_high
if clk_low > clk_high
  let worst = clk_low
end
let ratio = 100 * worst / lna_on
echo "lna_on_ma = $&on_ma"
echo "off_clk_high_ua = $&high_ua"
echo "off_clk_low_ua = $&low_ua"
echo "ratio_pct = $&ratio"
.endc
.end
