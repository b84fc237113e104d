calcomp offset after auto-zero

.option method=gear reltol=1e-4

* supply and bias
vsup vdd 0 {vdd}
vmeter vdd vddc 0
iref vdd ib 200n
xbias ib vbn vbp vdd 0 bias

* OTA outputs: reset, then the stored input in the minus check and stored plus test in the plus check (set by the search)
vinp sinp 0 pwl(0 {vdd/2})
vinn sinn 0 pwl(0 {vdd/2})
rinp sinp inp 10k
rinn sinn inn 10k
cinp inp 0 250f
cinn inn 0 250f

* trial phases, 1 ns edges
* The bench starts in the hold state with en settled, as it is two cycles into a trial. The minus
* and plus checks are three 340 ns cycles apart. In each the OTA outputs are shorted for the first
* 20 ns, and az falls or stb rises 150 ns after the cycle start, as at the DTC edge.
ven en 0 {vdd}
vconn conn 0 pwl(0 0 5n 0 6n {vdd} 345n {vdd} 346n 0 1025n 0 1026n {vdd})
vaz az 0 pwl(0 {vdd} 155n {vdd} 156n 0)
vstb stb 0 pwl(0 0 1175n 0 1176n {vdd})

xcc inp inn conn az stb en dec vbn vbp vddc 0 calcomp

* loop filter input
cdec dec 0 4f

* latch start
.ic v(dec)=0 v(xcc.decb)={vdd}

.control
set num_threads=1
save v(dec) v(xcc.decb) i(vmeter)

* results live in the const plot, so they survive every tran
let stored = vector(3)
let stored[1] = 0.085
let stored[2] = -0.085
let result = vector(3)
let good = vector(3) * 0
let lo = 0
let hi = 0
let mid = 0
let last = 0
let decision = 0
let steps = 0
let step = 0
let movedlo = 0
let movedhi = 0
let wide = 0
let done = 0
let found = 0
let worst = 0
let current = 0
let index = 0
let vcm = @vsup[dc] / 2
let half = vcm
let pstored = 0
let nstored = 0
let ptest = 0
let ntest = 0

while index < 3
  let vsnow = stored[index]
  let pstored = vcm + vsnow / 2
  let nstored = vcm - vsnow / 2

* search the stored-zero trip over +/-4 mV, the others first within 0.5 mV of it
  let wide = 0
  if index = 0
    let wide = 1
  end
  let done = 0
  while done = 0
    if wide = 1
      let lo = -0.004
      let hi = 0.004
      let steps = 7
    else
      let lo = result[0] / 1000 - 0.0005
      let hi = result[0] / 1000 + 0.0005
      let steps = 4
    end
    let movedlo = 0
    let movedhi = 0

* bisect the test input to 0.06 mV
    let step = 0
    while step < steps
      let mid = (lo + hi) / 2
      let ptest = pstored + mid / 2
      let ntest = nstored - mid / 2
      alter @vinp[pwl] = [ 0 $&vcm 25n $&vcm 26n $&pstored 1025n $&pstored 1026n $&vcm 1045n $&vcm 1046n $&ptest ]
      alter @vinn[pwl] = [ 0 $&vcm 25n $&vcm 26n $&nstored 1025n $&nstored 1026n $&vcm 1045n $&vcm 1046n $&ntest ]

* Keep the step under 5 ns: after a long step the slow latch flip collapsed the timestep.
      tran 0.2n 1196n 0 5n
      let last = length(v(dec)) - 1
      let decision = -1

* read the latch only from a run that reached its end
      if time[last] < 1.195e-6
        echo stored $&vsnow V: run stopped early at test $&mid V
      else
        if v(dec)[last] > half
          if v(xcc.decb)[last] < half
            let decision = 1
          end
        else
          if v(xcc.decb)[last] > half
            let decision = 0
          end
        end
      end
      if decision < 0
        echo stored $&vsnow V: latch unresolved at test $&mid V
        let movedlo = 0
        let movedhi = 0
        let wide = 1
        break
      end
      if decision = 1
        let hi = mid
        let movedhi = 1
      else
        let lo = mid
        let movedlo = 1
      end
      echo stored $&vsnow V, step $&step: test $&mid V, decision $&decision

* supply current of the enabled comparator, from the first run
      if index = 0
        if step = 0
          let charge = integ(i(vmeter))
          let current = abs(charge[last]) / time[last]
        end
      end
      let step = step + 1
    end

* keep only a trip inside the bracket, else widen once
    if movedlo * movedhi > 0
      let result[index] = (lo + hi) / 2 * 1000
      let good[index] = 1
      let done = 1
    else
      if wide = 1
        let done = 1
      end
      let wide = 1
    end
  end

  if good[index] > 0
    let offset = result[index]
    if index = 0
      echo offset_zero_mv = $&offset
    end
    if index = 1
      echo offset_plus_mv = $&offset
    end
    if index = 2
      echo offset_minus_mv = $&offset
    end
    if abs(offset) > abs(worst)
      let worst = offset
    end
    let found = found + 1
  else
    echo stored $&vsnow V: no trip found within +/-4 mV
  end
  let index = index + 1
end

* the worst of the three stored inputs is the figure
if found = 3
  echo offset_mv = $&worst
end

* enabled current, and its average power with en high 2.38 us in every 31.3 us
if current > 0
  let current_ua = current * 1e6
  let power_uw = current * 2 * vcm * 2.38 / 31.3 * 1e6
  echo enabled_current_ua = $&current_ua
  echo average_power_uw = $&power_uw
end
.endc
.end
