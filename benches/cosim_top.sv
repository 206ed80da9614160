`timescale 1ns / 1ps

// d_cosim sees one input and one output vector, highest bit first
module cosim_top (
    input  logic [2:0]  IN,
    output logic [24:0] OUT
);

    localparam int ROW_CYCLES = 2000;
    localparam int ROWS = 3;

    logic       CLK, RST_N, CMP;
    logic       EN, SAM, AZ, OFS, DIS, CLR, PX_SEL, PX_RST;
    logic       LOAD, UP, DOWN, LATCH, COLUMN_CLK;
    logic [9:0] D;
    logic       VALID;
    logic [2:0] SEL, RST;
    logic [1:0] ROW;

    logic        start;
    logic [10:0] tick;
    logic [1:0]  rows_started;

    assign {CLK, RST_N, CMP} = IN;

    // one start every row, three rows
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            start        <= 1'b0;
            tick         <= '0;
            rows_started <= '0;
            ROW          <= '0;
        end else begin
            start <= tick == 0 && rows_started < 2'(ROWS);
            if (start)
                ROW <= rows_started - 2'd1;
            if (tick == 11'(ROW_CYCLES - 1)) begin
                tick <= '0;
            end else begin
                if (tick == 0 && rows_started < 2'(ROWS))
                    rows_started <= rows_started + 2'd1;
                tick <= tick + 11'd1;
            end
        end
    end

    fatramp_sequencer sequencer (
        .CLK, .RST_N, .START(start),
        .EN, .SAM, .AZ, .OFS, .DIS, .CLR, .PX_SEL, .PX_RST,
        .LOAD, .UP, .DOWN, .LATCH, .COLUMN_CLK
    );

    fatramp_column_logic column (
        .CLK(COLUMN_CLK), .RST_N, .EN, .CMP, .PEDESTAL(6'd0),
        .LOAD, .UP, .DOWN, .LATCH,
        .D, .VALID
    );

    assign SEL = {PX_SEL && ROW == 2, PX_SEL && ROW == 1, PX_SEL && ROW == 0};
    assign RST = {PX_RST && ROW == 2, PX_RST && ROW == 1, PX_RST && ROW == 0};

    assign OUT = {EN, SAM, AZ, OFS, DIS, CLR, SEL, RST, D, VALID, ROW};

endmodule
