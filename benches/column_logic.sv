// Column bench logic: the row timing generator and the loop filter in one model
// ngspice cannot load two Verilator models into one run, so the bench wraps both.
module column_logic (
    input  logic [11:0] in_vec,
    output logic [31:0] out_vec
);
    logic [6:0] held;
    logic [2:0] mode;
    logic tick, cal_decision;
    assign {held, mode, tick, cal_decision} = in_vec;

    logic [23:0] timing;
    logic [7:0] filter, code_out;

    row_timing timing_generator (
        .in_vec ({mode, code_out[7], tick}),
        .out_vec(timing)
    );

    // filter reset and clock come from the row timing generator
    loop_filter filter_logic (
        .in_vec ({timing[7], timing[8], cal_decision}),
        .out_vec(filter)
    );

    // Mode 3 holds the DTC code instead: the top of the lock window for the first trial, the
    // bottom for the second. The code changes at the first filter clock, in trial cycle 7.
    localparam logic [6:0] HeldHigh = 7'd111;
    localparam logic [6:0] HeldLow = 7'd16;
    logic clock_seen, clock_last;
    always_ff @(posedge tick) begin
        clock_last <= timing[8];
        if (timing[8] && !clock_last)
            clock_seen <= 1'b1;
    end
    initial begin
        clock_seen = 1'b0;
        clock_last = 1'b0;
    end

    // Mode 4 holds the code that the deck sets (its parameter heldcode) from the start.
    assign code_out = (mode == 3'd3) ? {1'b0, clock_seen ? HeldLow : HeldHigh}
                    : (mode == 3'd4) ? {1'b0, held}
                                     : filter;

    assign out_vec = {timing, code_out};
endmodule
