`timescale 1ns / 1ps

module fatramp_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 icg (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
    logic gate_latched;

    always_latch
        if (!CLK) gate_latched = GATE;

    assign GCLK = CLK & gate_latched;
`endif

endmodule

module fatramp_column_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    input  logic [5:0] PEDESTAL,
    input  logic       LOAD,
    input  logic       UP,
    input  logic       DOWN,
    input  logic       LATCH,
    output logic [9:0] D,
    output logic       VALID
);

    logic       window_clock, upper_clock, latch_clock, valid_clock;
    logic       cmp_meta, cmp_sync;
    logic       window_was_up, window_was_up_late;
    logic       armed, stopped;
    logic [1:0] lower;
    logic [9:0] upper;
    logic       flushing, counting, carry;
    logic [11:0] total;

    // the synchronizer holds the previous window's CMP for two edges, so both
    // windows ignore their first two edges and lose the same count
    assign flushing = UP != window_was_up_late;
    assign counting = (UP || DOWN) && !flushing && !cmp_sync && !stopped;
    assign carry    = counting && (UP ? lower == 2'b11 : lower == 2'b00);

    // clock gates
    fatramp_clock_gate window_gate (.CLK(CLK), .GATE(LOAD || UP || DOWN), .GCLK(window_clock));
    fatramp_clock_gate upper_gate  (.CLK(CLK), .GATE(LOAD || carry),      .GCLK(upper_clock));
    fatramp_clock_gate latch_gate  (.CLK(CLK), .GATE(LATCH),              .GCLK(latch_clock));
    fatramp_clock_gate valid_gate  (.CLK(CLK), .GATE(LATCH || LOAD),      .GCLK(valid_clock));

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

    // window state and lower count bits
    always_ff @(posedge window_clock or negedge RST_N) begin
        if (!RST_N) begin
            window_was_up      <= 1'b0;
            window_was_up_late <= 1'b0;
            armed              <= 1'b0;
            stopped            <= 1'b0;
            lower              <= '0;
        end else if (LOAD) begin
            window_was_up      <= 1'b0;
            window_was_up_late <= 1'b0;
            armed              <= 1'b0;
            stopped            <= 1'b0;
            lower              <= PEDESTAL[1:0];
        end else begin
            window_was_up      <= UP;
            window_was_up_late <= window_was_up;
            if (flushing) begin
                armed   <= 1'b0;
                stopped <= 1'b0;
            end else begin
                armed   <= armed || !cmp_sync;
                stopped <= stopped || (armed && cmp_sync);
            end
            if (counting)
                lower <= UP ? lower + 2'd1 : lower - 2'd1;
        end
    end

    // upper count bits, clocked once every four counts
    always_ff @(posedge upper_clock or negedge RST_N) begin
        if (!RST_N)
            upper <= '0;
        else if (LOAD)
            upper <= {6'd0, PEDESTAL[5:2]};
        else
            upper <= UP ? upper + 10'd1 : upper - 10'd1;
    end

    // clamped output latch
    assign total = {upper, lower};

    always_ff @(posedge latch_clock or negedge RST_N) begin
        if (!RST_N)
            D <= '0;
        else if (total[11])
            D <= '0;
        else if (total[10])
            D <= 10'd1023;
        else
            D <= total[9:0];
    end

    always_ff @(posedge valid_clock or negedge RST_N) begin
        if (!RST_N)
            VALID <= 1'b0;
        else
            VALID <= LATCH;
    end

endmodule
