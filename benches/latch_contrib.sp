latch offset contributors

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

Cq q 0 5f
Cqb qb 0 5f
Cvalid valid 0 5f

.save v(q) v(vdd)

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"

* Shift one device's threshold by its own sigma and find the trip again.
* Sigma is the kit's 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over the root of the device's area.
set devices = ( m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m0 m13 md )
set kinds = ( n n n n n n p p p p p p n n n )
set avt = ( 3.9e-3 3.9e-3 3.9e-3 3.9e-3 3.9e-3 3.9e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 2.2e-3 3.9e-3 3.9e-3 3.9e-3 )
setplot const
let total = 0
let base = 0
let index = 0
repeat 16
  if index > 0
    set device = $devices[$&index]
    set kind = $kinds[$&index]
    set path = n.xdut.x{$device}.nsg13_lv_{$kind}mos
    setplot const
    let sigma = $avt[$&index] / sqrt(@{$path}[w] * @{$path}[l] * 1e12)
    alter @{$path}[delvto] = sigma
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
  setplot const
  let trip = 1000 * ($lo + $hi) / 2
  if index = 0
    let base = trip
    echo "trip_mv = $&trip"
  else
    alter @{$path}[delvto] = 0
    let shift = trip - base
    let sigma_mv = sigma * 1000
    echo "sigma_{$device}_mv = $&sigma_mv"
    echo "shift_{$device}_mv = $&shift"
    let total = total + shift * shift
  end
  let index = index + 1
end
let rss = sqrt(total)
echo "rss_mv = $&rss"
.endc

.end
