* Bench parts around the receiver

* Source leg: 50 ohm, 1.5 nH bond wire with Q = 10 at 400 MHz, 0.2 pF pad
.subckt rf_leg emf pin vss
rsource emf wire 50
rbond wire bond 0.377
lbond bond pin 1.5n
cpad pin vss 0.2p
.ends rf_leg

* System timer: en high from 0 to 14 ns, clk high from 6 ns to half the bit, 100 ps edges, 50 ohm
.subckt timer en clk vss tbit=100n
ven en_source vss pulse(0 {vdd} 0 100p 100p 13.9n {tbit})
ren en_source en 50
vclk clk_source vss pulse(0 {vdd} 6n 100p 100p {tbit/2-6.1n} {tbit})
rclk clk_source clk 50
.ends timer

* Threshold reference: 20 mV apart about vdd - 50 mV, 10 kohm and 1 pF each
.subckt threshold thp thn vss
vthp thp_source vss {vdd-0.040}
rthp thp_source thp 10k
cthp thp vss 1p
vthn thn_source vss {vdd-0.060}
rthn thn_source thn 10k
cthn thn vss 1p
.ends threshold
