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
save v(dec) v(xcc.decb) v(xcc.lp) v(xcc.ln) v(xcc.ir) i(vmeter)

* results live in the const plot, so they survive every tran
* Stored inputs: zero, and the calibration residue of +/-85 mV moved 10 mV out by the OTA offset.
* The offset moves monotonically with the stored input, so these ends bound the residues in between.
let stored = vector(3)
let stored[1] = 0.095
let stored[2] = -0.095
let result = vector(3) * 0
let good = vector(3) * 0
let vcm = @vsup[dc] / 2
let half = vcm
let strobe = 1175.5e-9
let width = 0.0000625
let index = 0
let vsnow = 0
let pstored = 0
let nstored = 0
let ptest = 0
let ntest = 0
let test = 0
let last = 0
let count = 0
let before = 0
let decision = 0
let attempt = 0
let latch = 0
let delay = 0
let slowest = 0
let gain = 0
let latchtrip = 0
let firsttest = 0
let firstlatch = 0
let lo = 0
let hi = 0
let steps = 0
let step = 0
let movedlo = 0
let movedhi = 0
let wide = 0
let done = 0
let predicted = 0
let grid = 0
let loset = 0
let hiset = 0
let found = 0
let worst = 0
let current = 0
let charge = 0

while index < 3
  let vsnow = stored[index]
  let pstored = vcm + vsnow / 2
  let nstored = vcm - vsnow / 2

* Search the stored-zero trip by bisection over +/-2 mV, and over +/-4 mV if it lies outside.
* For the other stored inputs, the latch input read as the strobe edge starts, in a first run at
* the zero trip, predicts the trip, and two decisions one grid step apart must bracket it.
  let wide = 0
  if index > 0
    let wide = -1
  end
  let done = 0
  while done = 0
    let movedlo = 0
    let movedhi = 0
    let loset = 0
    let hiset = 0
    let step = 0
    if wide < 0
      let steps = 8
      let test = result[0] / 1000
    else
      if wide = 0
        let lo = -0.002
        let hi = 0.002
        let steps = 6
      else
        let lo = -0.004
        let hi = 0.004
        let steps = 7
      end
      let test = (lo + hi) / 2
    end

    while step < steps
      let attempt = 0
      let decision = -2
      while decision < -1
        let ptest = pstored + test / 2
        let ntest = nstored - test / 2
        alter @vinp[pwl] = [ 0 $&vcm 25n $&vcm 26n $&pstored 1025n $&pstored 1026n $&vcm 1045n $&vcm 1046n $&ptest ]
        alter @vinn[pwl] = [ 0 $&vcm 25n $&vcm 26n $&nstored 1025n $&nstored 1026n $&vcm 1045n $&vcm 1046n $&ntest ]

* Keep the step under 5 ns: 20 ns steps in the hold moved the +/-95 mV offsets by 0.2 mV, and a
* long step across the slow latch flip collapsed the timestep.
        tran 0.2n 1196n 0 5n
        let last = length(v(dec)) - 1
        let decision = -1

* read the latch only from a run that reached its end
        if time[last] < 1.195e-6
          echo stored $&vsnow V: run stopped early at test $&test V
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

* latch input as the strobe edge starts, and the time from the strobe to dec, or to the latch output for a 0
        let before = floor(mean(time le 1.1751e-6) * length(time) + 0.5)
        let count = before - 1
        let latch = v(xcc.lp)[count] - v(xcc.ln)[count]
        if decision = 1
          let count = before + floor(mean((time gt 1.1751e-6) * (v(dec) lt half)) * length(time) + 0.5)
        else
          let count = before + floor(mean((time gt 1.1751e-6) * (v(xcc.ir) gt half)) * length(time) + 0.5)
        end

* A latch that holds its reset state to the end sits within microvolts of its trip, so the run
* is repeated with the test 1 uV higher.
        if decision = 0
          if count > last
            let decision = -2
            let attempt = attempt + 1
            echo stored $&vsnow V: no decision 20 ns after the strobe at test $&test V
            if attempt < 4
              let test = test + 0.000001
            else
              let decision = -1
            end
          end
        end
      end
      if decision < 0
        echo stored $&vsnow V: latch unresolved at test $&test V
        let movedlo = 0
        let movedhi = 0
        break
      end
      let delay = time[count] - strobe
      if delay > slowest
        let slowest = delay
      end
      echo stored $&vsnow V, step $&step: test $&test V, decision $&decision

* supply current of the enabled comparator, from the first run
      if index = 0
        if step = 0
          let charge = integ(i(vmeter))
          let current = abs(charge[last]) / time[last]
        end
      end

      if wide < 0
* predicted bracket on the grid of the zero trip, refreshed from every run
        if decision = 1
          let hi = test
          let hiset = 1
        else
          let lo = test
          let loset = 1
        end
        if loset * hiset > 0
          if hi < lo
            echo stored $&vsnow V: decisions out of order at test $&test V
            break
          end
          if hi - lo < width * 1.5
            let movedlo = 1
            let movedhi = 1
            break
          end
        end
        let predicted = test
        if abs(gain) > 0
          let predicted = test + (latchtrip - latch) / gain
        end
        let grid = result[0] / 1000 + width * floor((predicted - result[0] / 1000) / width)
        if hiset > 0
          let test = grid
          if loset > 0
            if grid < lo + width / 2
              let test = grid + width
            end
            if test < lo + width / 2
              let test = lo + width
            end
          end
          if test > hi - width / 2
            let test = hi - width
          end
        else
          let test = grid + width
          if test < lo + width / 2
            let test = lo + width
          end
        end
      else
* bisection, and the zero-stored latch input against the test for the predictions
        if decision = 1
          let hi = test
          let movedhi = 1
        else
          let lo = test
          let movedlo = 1
        end
        if index = 0
          if step = 0
            let firsttest = test
            let firstlatch = latch
          end
          if step = 1
            let gain = (latch - firstlatch) / (test - firsttest)
          end
          let latchtrip = latch + gain * ((lo + hi) / 2 - test)
        end
        let test = (lo + hi) / 2
      end
      let step = step + 1
    end

* keep only a trip inside the bracket; else widen the search once
    if movedlo * movedhi > 0
      let result[index] = (lo + hi) / 2 * 1000
      let good[index] = 1
      let done = 1
    else
      if wide > 0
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

* slowest decision after the strobe over every run
if slowest > 0
  let slowest_ns = slowest * 1e9
  echo decision_ns = $&slowest_ns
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
