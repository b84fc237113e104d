# Column bench: two Verilator models in one ngspice run

## Seen
With the row timing generator and the loop filter as two d_cosim instances, each its own Verilator
library, ngspice stopped with a segmentation fault at the start of the transient. Either library alone
ran.

## Cause
Both libraries export the same Verilator runtime symbols, and ngspice loads them into one process.

## Fix
`benches/column_logic.sv` wraps the bench's row timing generator and the loop filter in one module, and
`make cosim` builds one library from `rtl/loop_filter.sv`, `benches/row_timing.sv` and the wrapper. The
loop filter's RTL is unchanged and still reaches the DTC only through dac_bridges.
