* Bench parts around the receiver

* 1 Tohm from every node to ground, 1 pA at the rail: 0.5 mV in a millisecond on the 2 pF
* vbn hold, against its 1 us off time. With en low at time zero the LNA, the line and the hold nodes float,
* and once the always-on reference joined lna_bias the operating point failed at slow
* (prbs) and at ss_bcs (off), gmin and source stepping both, then NaN.
.option rshunt=1e12

* Source leg: 50 ohm, 1.5 nH bond wire with Q = 10 at 400 MHz, 0.2 pF pad
.subckt rf_leg emf pin vss
rsource emf wire 50
rbond wire bond 0.377
lbond bond pin 1.5n
cpad pin vss 0.2p
.ends rf_leg

* Threshold reference: 20 mV apart about vdd - 50 mV, 10 kohm and 1 pF each
.subckt threshold thp thn vss
vthp thp_source vss {vdd-0.040}
rthp thp_source thp 10k
cthp thp vss 1p
vthn thn_source vss {vdd-0.060}
rthn thn_source thn 10k
cthn thn vss 1p
.ends threshold
