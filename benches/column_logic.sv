// Column bench logic: the row timing generator and the loop filter in one model
// ngspice cannot load two Verilator models into one run, so the bench wraps both.
module column_logic (
    input  logic [3:0]  in_vec,
    output logic [31:0] out_vec
);
    logic [1:0] mode;
    logic tick, cal_decision;
    assign {mode, tick, cal_decision} = in_vec;

    logic [23:0] timing;
    logic [7:0] filter;

    row_timing timing_generator (
        .in_vec ({mode, filter[7], tick}),
        .out_vec(timing)
    );

    // filter reset and clock come from the row timing generator
    loop_filter filter_logic (
        .in_vec ({timing[7], timing[8], cal_decision}),
        .out_vec(filter)
    );

    assign out_vec = {timing, filter};
endmodule
