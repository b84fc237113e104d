# Loop filter behaviour

The loop filter turns one calibration decision per trial into the DTC code. It is a bang-bang search whose step halves at every sign reversal, followed by an up/down vote counter once the step has reached one code.

## Ports

| Port | Bits | Meaning |
|---|---|---|
| in_vec[2] | rst | reset, active high, asynchronous |
| in_vec[1] | clk | one rising edge per calibration trial |
| in_vec[0] | dec | cal comparator decision, 1 when the interstage gain is above 2 |
| out_vec[7] | locked | high once the step is one code |
| out_vec[6:0] | code | DTC code, c6 the MSB |

## Registers

| Register | Reset | Content |
|---|---|---|
| code | 64 | DTC code |
| step | 32 | present step in codes |
| vote | 0 | net count of decisions at step 1, from -3 to +3 |
| last | 0 | previous decision |
| primed | 0 | set after the first trial, so that the first decision is never taken as a reversal |

## Each trial

A decision of 1 lowers the code (shorter amplify time, lower gain) and a decision of 0 raises it. The code saturates at 0 and 127.

A reversal is a decision that differs from the previous one. On a reversal the step is halved before it is applied, so the move of that same trial already uses the new step. The step never goes below 1.

Once the step is 1, including the trial on which it became 1, the code no longer moves with each decision. The decision is added to the vote counter instead (+1 for a 0, -1 for a 1). When the counter reaches +4 or -4 the code moves by one in that direction and the counter clears. While the step is above 1 the counter is held at 0.

locked follows the step and stays high until the next reset.

## Example

With a comparator that says 1 above code 71.4, the code goes 64, 96, 80, 64, 72, 68, 70, 72 and locks on trial 8. It then moves between 71 and 72 once every four trials. benches/lf_cosim.sp runs exactly this case through d_cosim and prints lock_trials = 8 and final_code = 72.

## Building and running

scripts/build_cosim.sh copies rtl/loop_filter.sv to build/cosim/loop_filter.v and builds build/cosim/loop_filter.so with `ngspice vlnggen`. The deck names the library as $ROOT/build/cosim/loop_filter.so, which signoff fills in. To run the deck with plain ngspice, substitute the root yourself:

```
sed "s|\$ROOT|$PWD|" benches/lf_cosim.sp > /tmp/lf_cosim.sp && ngspice -b /tmp/lf_cosim.sp
```
