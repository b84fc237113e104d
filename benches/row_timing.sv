// Row timing generator for the column benches
// Stands in for the chip's timing generator that all columns share.
// One tick is 10 ns; the bench supplies the tick. Twelve idle cycles let the
// column's bias, CMFB and DTC filter settle from a cold start.
module row_timing (
    input  logic [4:0]  in_vec,
    output logic [23:0] out_vec
);
    localparam int CycleTicks = 34;
    localparam int RowTicks = 362;
    localparam int TrialTicks = 238;
    localparam int FirstCycle = 89;
    localparam int StartTicks = 408;
    localparam int LockedTrials = 7;
    localparam int HeldTrials = 2;
    localparam int StepRows = 11;

    typedef enum logic [1:0] {Start, Trial, Row, Done} slot_t;

    logic tick, locked;
    logic [2:0] mode;
    assign tick = in_vec[0];
    assign locked = in_vec[1];
    assign mode = in_vec[4:2];

    slot_t slot;
    int t, trials, after_lock, row;

    // slot sequencing
    wire trial_end = (slot == Trial) && (t == TrialTicks - 1);
    wire row_end = (slot == Row) && (t == RowTicks - 1);
    int after_next;
    assign after_next = locked ? after_lock + 1 : 0;
    logic cal_done;
    // The column run leaves calibration so that seven trials follow the lock, the ramp's own trial
    // among them; the calibration run alone ends nine trials past lock and the held-code run
    // (mode 3) after its two trials. The stepped-row run (mode 4) has no trials.
    assign cal_done = (mode == 3'd1) ? (after_next == 9 || trials == 47)
                    : (mode == 3'd3) ? (trials == HeldTrials - 1)
                                     : (after_next == LockedTrials || trials == 39);

    always_ff @(posedge tick) begin
        t <= t + 1;
        case (slot)
            // the front-end mode runs three rows without calibration, each cut after transfer 0;
            // the stepped-row mode runs its rows at the code that the bench holds, row 15 first
            Start: if (t == StartTicks - 1) begin
                slot <= (mode == 3'd2 || mode == 3'd4) ? Row : Trial;
                if (mode == 3'd4)
                    row <= 15;
                t <= 0;
            end
            Trial: if (trial_end) begin
                t <= 0;
                trials <= trials + 1;
                after_lock <= after_next;
                if (row != 0)
                    slot <= Row;
                else if (cal_done)
                    slot <= (mode == 3'd1 || mode == 3'd3) ? Done : Row;
            end
            Row: if (mode == 3'd2 && t == FirstCycle + CycleTicks) begin
                t <= 0;
                row <= row + 1;
                if (row == 2)
                    slot <= Done;
            // the stepped-row run converts row 15, then rows 0 to StepRows - 1, each after a row
            end else if (mode == 3'd4 && row_end) begin
                t <= 0;
                row <= (row == 15) ? 0 : row + 1;
                if (row == StepRows - 1)
                    slot <= Done;
            end else if (row_end) begin
                t <= 0;
                row <= row + 1;
                if (row == 15)
                    slot <= Done;
                else if (row == 7)
                    slot <= Trial;
            end
            default: t <= t;
        endcase
    end

    initial begin
        slot = Start;
        t = 0;
        trials = 0;
        after_lock = 0;
        row = 0;
    end

    // cycle position inside the slot
    logic in_cycle;
    logic [2:0] cycle;
    logic [5:0] phase;
    always_comb begin
        in_cycle = 1'b0;
        cycle = '0;
        phase = '0;
        if (slot == Trial || slot == Start) begin
            in_cycle = 1'b1;
            cycle = 3'(t / CycleTicks);
            phase = 6'(t % CycleTicks);
        end else if (slot == Row && t >= FirstCycle) begin
            in_cycle = 1'b1;
            cycle = 3'((t - FirstCycle) / CycleTicks);
            phase = 6'((t - FirstCycle) % CycleTicks);
        end
    end

    // row controls
    logic clk, sela, cds, shr, shs, first, vcs, caz, cstb, cconn, cal;
    logic usedec, fdl, fdh, tclk, lfrst, txd, done, conv, zero;
    always_comb begin
        clk = in_cycle && (phase == 1 || phase == 2);
        cds = (slot == Row) && (t < FirstCycle);
        shr = (slot == Row) && (t < 35);
        shs = (slot == Row) && (t >= 45) && (t < 88);
        txd = (slot == Row) && (t >= 40);
        lfrst = (slot == Start) && (t < 5);
        done = (slot == Done);
        conv = (slot == Row);
        cal = (slot == Trial);
        zero = (slot == Row) && in_cycle && (cycle == 3'd7);
        sela = 1'b0;
        first = 1'b0;
        vcs = 1'b0;
        caz = 1'b0;
        cstb = 1'b0;
        cconn = 1'b0;
        usedec = 1'b0;
        fdl = 1'b0;
        fdh = 1'b0;
        tclk = 1'b0;
        if (slot == Row) begin
            if (!in_cycle) begin
                fdh = 1'b1;
            end else begin
                sela = ~cycle[0];
                first = (cycle == 0);
                usedec = (cycle != 0);
            end
        end else if (slot == Start) begin
            sela = ~cycle[0];
            fdl = 1'b1;
        end else if (slot == Trial) begin
            sela = ~cycle[0];
            case (cycle)
                3'd0: begin vcs = 1'b1; fdl = 1'b1; end
                3'd1: fdl = 1'b1;
                3'd2: begin cconn = 1'b1; caz = 1'b1; end
                3'd3: begin vcs = 1'b1; fdl = 1'b1; end
                3'd4: fdl = 1'b1;
                3'd5: begin cconn = 1'b1; cstb = 1'b1; fdl = 1'b1; fdh = 1'b1; end
                // Clock the loop filter in this cycle's reset, so the DTC code never changes during a ramp.
                default: begin fdl = 1'b1; tclk = (phase == 1 || phase == 2); end
            endcase
        end
    end

    assign out_vec = {clk, sela, cds, shr, shs, first, vcs, caz, cstb, cconn, cal,
                      usedec, fdl, fdh, zero, tclk, lfrst, txd, done, conv, 4'(row)};
endmodule
