* loop filter through d_cosim against a comparator around code 71.4

.param period=100n target=71.4

* reset and trial clock
vrst rst 0 pwl(0 1.2 30n 1.2 31n 0)
vclk clk 0 pulse(0 1.2 {period/2} 1n 1n {period/2} {period})

* comparator model: dec high while the code is above the target
bcode code 0 v = (v(c6)*64 + v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)) / 1.2
bdec dec 0 v = v(code) > {target} ? 1.2 : 0

* bridges and the filter
ain [rst clk dec] [drst dclk ddec] inbridge
.model inbridge adc_bridge(in_low=0.4 in_high=0.8)
alf [drst dclk ddec] [dlocked dc6 dc5 dc4 dc3 dc2 dc1 dc0] lf
.model lf d_cosim(simulation="$ROOT/build/cosim/loop_filter.so")
aout [dlocked dc6 dc5 dc4 dc3 dc2 dc1 dc0] [locked c6 c5 c4 c3 c2 c1 c0] outbridge
.model outbridge dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)
rlocked locked 0 100k

.control
set num_threads=1
let period = 100n
let trials = 48
save v(code) v(locked)
tran 1n 4.8u 0 5n

* trial at which locked rises
meas tran tlock when v(locked)=0.6 rise=1
meas tran code_end find v(code) at=4.775u

* report only a run that locked, because a filter that failed to load leaves the code at 0
if tlock > 0
  let lock_trials = floor((tlock - period/2) / period) + 1
  let final_code = floor(code_end + 0.5)
  print lock_trials
  print final_code
end
.endc
.end
