`timescale 1ns / 1ps

module fatramp_hold_latch (
    input  logic GATE,
    input  logic DATA,
    input  logic RESET_N,
    output logic Q
);

`ifdef SYNTHESIS
    sg13g2_dlhrq_1 latch (.GATE(GATE), .D(DATA), .RESET_B(RESET_N), .Q(Q));
`else
    always_latch
        if (!RESET_N) Q = 1'b0;
        else if (GATE) Q = DATA;
`endif

endmodule

module fatramp_ripple_stage (
    input  logic CLK,
    input  logic CLEAR_N,
    output logic Q,
    output logic Q_N
);

`ifdef SYNTHESIS
    sg13g2_dfrbp_1 flop (.CLK(CLK), .D(Q_N), .RESET_B(CLEAR_N), .Q(Q), .Q_N(Q_N));
`else
    always_ff @(posedge CLK or negedge CLEAR_N)
        if (!CLEAR_N) Q <= 1'b0;
        else          Q <= !Q;

    assign Q_N = !Q;
`endif

endmodule

// counting part, on the switched supply VDDC; its state is lost in power-down and
// LOAD must come after VDDC has settled
module fatramp_column_count (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    input  logic [5:0] PEDESTAL,
    input  logic       LOAD,
    input  logic       UP,
    input  logic       DOWN,
    output logic [9:0] CODE_N
);

    logic        window, flushing, counting;
    logic        window_clock, control_clock, signal_clock, reset_clock;
    logic        cmp_meta, cmp_sync;
    logic        window_was_up, window_was_up_late, armed, stopped;
    logic        was_up_next, late_next, armed_next, stopped_next, control_changes;
    wire  [10:0] signal_count, signal_count_n, signal_stage_clock;
    wire  [7:0]  reset_count, reset_count_n, reset_stage_clock;
    logic        clear_n;
    logic [10:0] signal_total;
    logic [7:0]  reset_total;
    logic [11:0] total;
    logic [9:0]  code;

    // the synchronizer holds the previous window's CMP for two edges, so both
    // windows ignore their first two edges and lose the same count
    assign window   = UP || DOWN;
    assign flushing = UP != window_was_up_late;
    assign counting = window && !flushing && !cmp_sync && !stopped;

    // window state, clocked only on the edges where it changes
    always_comb begin
        was_up_next  = UP;
        late_next    = window_was_up;
        armed_next   = flushing ? 1'b0 : armed || !cmp_sync;
        stopped_next = flushing ? 1'b0 : stopped || (armed && cmp_sync);
    end

    assign control_changes = {was_up_next, late_next, armed_next, stopped_next}
                             != {window_was_up, window_was_up_late, armed, stopped};

    // clock gates; the window clock stops at the crossing and starts again with the next window
    fatramp_clock_gate window_gate  (.CLK(CLK), .GATE(LOAD || (window && !(stopped && !flushing))),
                                     .GCLK(window_clock));
    fatramp_clock_gate control_gate (.CLK(window_clock), .GATE(LOAD || (window && control_changes)),
                                     .GCLK(control_clock));
    fatramp_clock_gate signal_gate  (.CLK(window_clock), .GATE(counting && UP), .GCLK(signal_clock));
    fatramp_clock_gate reset_gate   (.CLK(window_clock), .GATE(counting && DOWN), .GCLK(reset_clock));

    // synchronizer
    always_ff @(posedge window_clock or negedge RST_N) begin
        if (!RST_N) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= CMP;
            cmp_sync <= cmp_meta;
        end
    end

    always_ff @(posedge control_clock or negedge RST_N) begin
        if (!RST_N) begin
            window_was_up      <= 1'b0;
            window_was_up_late <= 1'b0;
            armed              <= 1'b0;
            stopped            <= 1'b0;
        end else if (LOAD) begin
            window_was_up      <= 1'b0;
            window_was_up_late <= 1'b0;
            armed              <= 1'b0;
            stopped            <= 1'b0;
        end else begin
            window_was_up      <= was_up_next;
            window_was_up_late <= late_next;
            armed              <= armed_next;
            stopped            <= stopped_next;
        end
    end

    // ripple counters, one for each window, cleared while LOAD is high
    assign clear_n = RST_N && !LOAD;

    // each stage toggles on the falling edge of the one below
    assign signal_stage_clock = {signal_count_n[9:0], signal_clock};
    assign reset_stage_clock  = {reset_count_n[6:0], reset_clock};

    for (genvar i = 0; i < 11; i++) begin : signal_stage
        fatramp_ripple_stage stage (.CLK(signal_stage_clock[i]), .CLEAR_N(clear_n),
                                    .Q(signal_count[i]), .Q_N(signal_count_n[i]));
    end

    for (genvar i = 0; i < 8; i++) begin : reset_stage
        fatramp_ripple_stage stage (.CLK(reset_stage_clock[i]), .CLEAR_N(clear_n),
                                    .Q(reset_count[i]), .Q_N(reset_count_n[i]));
    end

    // the sum is held at zero inputs while a window is open, because every ripple step would
    // otherwise run through the adder and the clamp; it settles after the reset window, three
    // cycles before the latch opens
    assign signal_total = signal_count & {11{!window}};
    assign reset_total  = reset_count & {8{!window}};

    // clamped code, inverted so that the isolation NAND gates pass it upright
    assign total = 12'(PEDESTAL) + 12'(signal_total) - 12'(reset_total);
    assign code  = total[11] ? 10'd0 : total[10] ? 10'd1023 : total[9:0];
    assign CODE_N = ~code;

endmodule

// output latch and VALID, on VDD; EN isolates the inputs from VDDC
module fatramp_column_hold (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       LOAD,
    input  logic       LATCH,
    input  logic [9:0] CODE_N,
    output logic [9:0] D,
    output logic       VALID
);

    logic       latch_clock, valid_reset_n;
    logic [9:0] code;

    // the latches are open in the low half of the LATCH cycle and close at the edge on which
    // EN falls, so the isolation gates still pass the code; LATCH changes only in the high half,
    // so a plain gate does here at a tenth of a clock gate's leakage
    assign latch_clock = LATCH && !CLK;

    assign code = ~(CODE_N & {10{EN}});
    assign valid_reset_n = RST_N && !LOAD;

    for (genvar i = 0; i < 10; i++) begin : bit_latch
        fatramp_hold_latch latch (.GATE(latch_clock), .DATA(code[i]), .RESET_N(RST_N), .Q(D[i]));
    end

    fatramp_hold_latch valid_latch (.GATE(latch_clock), .DATA(EN), .RESET_N(valid_reset_n),
                                    .Q(VALID));

endmodule

module fatramp_column_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       CMP,
    input  logic [5:0] PEDESTAL,
    input  logic       LOAD,
    input  logic       UP,
    input  logic       DOWN,
    input  logic       LATCH,
    output logic [9:0] D,
    output logic       VALID
);

    logic [9:0] code_n;

    fatramp_column_count count (
        .CLK, .RST_N, .CMP, .PEDESTAL, .LOAD, .UP, .DOWN, .CODE_N(code_n)
    );

    fatramp_column_hold hold (
        .CLK, .RST_N, .EN, .LOAD, .LATCH, .CODE_N(code_n), .D, .VALID
    );

endmodule
