latch trip point and decision time

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* threshold reference at vdd - 40 mV and vdd - 60 mV
Vthp vdd thp_ref dc 40m
Vthn vdd thn_ref dc 60m
Rthp thp_ref thp 10k
Rthn thn_ref thn 10k
Cthp thp 0 1p
Cthn thn 0 1p

* integrator stand-in: 150 fF a side, set to its level through 200 kohm
Vcm vdd cm dc 40m
Vdp inp_ref cm dc 10m
Vdn cm inn_ref dc 10m
Rinp inp_ref inp 200k
Rinn inn_ref inn 200k
Cinp inp 0 150f
Cinn inn 0 150f

* clock through 50 ohm, one decision a trial
Vclk lclk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
Rclk lclk_src lclk 50

Xdut inp inn thp thn lclk q qb valid vdd vss latch

* stand-in loads: q and valid each drive about 5 fF of logic input
Cq q 0 5f
Cqb qb 0 5f
Cvalid valid 0 5f

.save v(vdd) v(inp) v(inn) v(thp) v(thn) v(lclk) v(q) v(valid)

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"

* find the trip point of inp - inn by bisection, one decision a trial
foreach pass 0 1
  if $pass = 0
    alter vcm dc = 0.04
  else
    let cmdrop = $vddv - 1.03
    alter vcm dc = $&cmdrop
  end
  set lo = 0.004
  set hi = 0.036
  repeat 11
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    let side = mid / 2
    alter vdp dc = $&side
    alter vdn dc = $&side
    tran 5p 3.4n 0 10p
    let qv = -1
    meas tran qv find v(q) at=3.3n
    if qv < -0.5
      echo "error: no q sample"
      quit 1
    end
    if qv > $vddv / 2
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let trip = 1000 * ($lo + $hi) / 2
  if $pass = 0
    set tripmain = "$&trip"
    echo "trip_mv = $&trip"
  else
    echo "trip_low_mv = $&trip"
  end
end

* decision time for 1 mV above the trip point at vdd - 40 mV
alter vcm dc = 0.04
let side = ($tripmain / 1000 + 0.001) / 2
alter vdp dc = $&side
alter vdn dc = $&side
tran 5p 6n 0 10p
let half = $vddv / 2
let tdec = -1
meas tran tdec trig v(lclk) val=$&half rise=1 targ v(valid) val=$&half rise=1
let inp_start = -1
let inp_decided = -1
meas tran inp_start find v(inp) when v(lclk)=$&half rise=1
meas tran inp_decided find v(inp) when v(valid)=$&half rise=1
let qhigh = -1
meas tran qhigh find v(q) at=5.9n
let vlow = -1
meas tran vlow find v(valid) at=5.9n
if tdec < 0
  echo "error: valid did not rise"
  quit 1
end
let decide = tdec * 1e12
echo "decide_ps = $&decide"
if inp_start < 0
  echo "error: no input level at the strobe"
  quit 1
end
if inp_decided < 0
  echo "error: no input level at the decision"
  quit 1
end
let kick = (inp_start - inp_decided) * 1000
echo "kick_mv = $&kick"
if qhigh < half
  echo "error: q not held high after precharge"
  quit 1
end
if vlow > half
  echo "error: valid still high during precharge"
  quit 1
end
.endc

.end
