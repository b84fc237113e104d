strongarm trip point and decision delay

.param vd=0 dec0=0
.option method=gear reltol=1e-4

* supply and references
vsup vdd 0 {vdd}
vcalp scalp 0 {vdd/2+0.05}
vcaln scaln 0 {vdd/2-0.05}
rcalp scalp vcalp 1k
rcaln scaln vcaln 1k
ccalp vcalp 0 1p
ccaln vcaln 0 1p

* OTA outputs as source
vinp sinp 0 {vdd/2+vd/2}
vinn sinn 0 {vdd/2-vd/2}
rinp sinp inp 10k
rinn sinn inn 10k
cinp inp 0 250f
cinn inn 0 250f

* strobe, 1 ns edges
vstb stb 0 pulse(0 {vdd} 5n 1n 1n 20n 100n)

* comparator wired for the upper threshold
xsa inp inn vcalp vcaln 0 stb dec decb vdd 0 strongarm

* DAC logic load
cdec dec 0 4f
cdecb decb 0 4f

* latch start
.ic v(dec)={dec0*vdd} v(decb)={vdd-dec0*vdd}

.control
set num_threads=1
save v(dec) v(stb) v(vdd)

* results live in the const plot, so they survive each reset
let half = 0
let dlo = 0
let dhi = 0
let dmid = 0
let bracket = 0
let step = 0
let mid = 0
let trip = 0
let vup = 0
let vdown = 0
let rise = -1
let fall = -1
let delay = -1

* bracket the trip point
let lo = 0
let hi = 0.2
alterparam vd = 0
reset
tran 50p 16n 0 0.2n
let half = v(vdd)[0] / 2
meas tran mdec find v(dec) at=15n
let dlo = mdec
alterparam vd = 0.2
reset
tran 50p 16n 0 0.2n
meas tran mdec find v(dec) at=15n
let dhi = mdec
if dlo < half
  if dhi > half
    let bracket = 1
  else
    let bracket = 0
  end
else
  let bracket = 0
end

* bisect to 0.05 mV
if bracket > 0
  let step = 0
  while step < 12
    let mid = (lo + hi) / 2
    alterparam vd = $&mid
    reset
    tran 50p 16n 0 0.2n
    meas tran mdec find v(dec) at=15n
    let dmid = mdec
    if dmid > half
      let hi = mid
    else
      let lo = mid
    end
    echo bisection step $&step: vd = $&mid, dec = $&dmid
    let step = step + 1
  end
  let trip = (lo + hi) / 2 * 1000
  echo trip_mv = $&trip
else
  echo no bracket between 0 and 200 mV
end

* delay at 10 mV overdrive, both directions
if bracket > 0
  let vup = trip / 1000 + 0.01
  let vdown = trip / 1000 - 0.01
  alterparam vd = $&vup
  alterparam dec0 = 0
  reset
  tran 20p 16n 0 0.1n
  meas tran tstb when v(stb)=$&half rise=1
  meas tran tdec when v(dec)=$&half rise=1
  let rise = (tdec - tstb) * 1e9
  alterparam vd = $&vdown
  alterparam dec0 = 1
  reset
  tran 20p 16n 0 0.1n
  meas tran tstb when v(stb)=$&half rise=1
  meas tran tdec when v(dec)=$&half fall=1
  let fall = (tdec - tstb) * 1e9
  echo delay rise $&rise ns, fall $&fall ns
  if rise > 0
    if fall > 0
      let delay = rise
      if fall > rise
        let delay = fall
      end
      echo delay_ns = $&delay
    end
  end
end
.endc
.end
