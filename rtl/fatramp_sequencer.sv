`timescale 1ns / 1ps

module fatramp_sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic START,
    output logic EN,
    output logic SAM,
    output logic AZ,
    output logic OFS,
    output logic DIS,
    output logic CLR,
    output logic PX_SEL,
    output logic PX_RST,
    output logic LOAD,
    output logic UP,
    output logic DOWN,
    output logic LATCH,
    output logic COLUMN_CLK
);

    localparam int ROW_CYCLES = 2000;
    // the column's counting part is powered up by EN and loaded once its supply has settled
    localparam int LOAD_CYCLE = 200;

    logic [10:0] cycle;
    logic [10:0] cycle_next;
    logic        active;
    logic        active_next;

    // asserted from cycle first up to, not including, cycle last
    function automatic logic during(input logic [10:0] c, input int first, input int last);
        return c >= 11'(first) && c < 11'(last);
    endfunction

    // row counter
    always_comb begin
        active_next = active;
        cycle_next  = cycle;
        if (START && (!active || cycle == 11'(ROW_CYCLES - 1))) begin
            active_next = 1'b1;
            cycle_next  = '0;
        end else if (active) begin
            if (cycle == 11'(ROW_CYCLES - 1))
                active_next = 1'b0;
            else
                cycle_next = cycle + 11'd1;
        end
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            active <= 1'b0;
            cycle  <= '0;
        end else begin
            active <= active_next;
            cycle  <= cycle_next;
        end
    end

    // phase outputs, registered from the next state so that every output is glitch-free
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            {EN, SAM, AZ, OFS, DIS, CLR, PX_SEL, PX_RST} <= '0;
            {LOAD, UP, DOWN, LATCH} <= '0;
        end else begin
            EN     <= active_next && during(cycle_next, 0, 1875);
            // SAM and AZ stay asserted through power-down, so that CSB follows the held line to VSS
            // and X stays tied to Y, and every row starts from the same state
            SAM    <= !(active_next && during(cycle_next, 300, 1875));
            PX_SEL <= active_next && during(cycle_next, 0, 1875);
            AZ     <= !(active_next && (during(cycle_next, 125, 1510) || during(cycle_next, 1570, 1875)));
            CLR    <= active_next && (during(cycle_next, 0, 25) || during(cycle_next, 132, 190)
                                      || during(cycle_next, 1510, 1535));
            OFS    <= active_next && (during(cycle_next, 130, 1510) || during(cycle_next, 1575, 1875));
            PX_RST <= active_next && during(cycle_next, 135, 185);
            DIS    <= active_next && (during(cycle_next, 230, 1510) || during(cycle_next, 1615, 1871));

            LOAD   <= active_next && during(cycle_next, LOAD_CYCLE, LOAD_CYCLE + 1);
            UP     <= active_next && during(cycle_next, 230, 1510);
            DOWN   <= active_next && during(cycle_next, 1615, 1871);
            // the column's latches are open in the low half of this cycle and close as EN falls
            LATCH  <= active_next && during(cycle_next, 1874, 1875);
        end
    end

    // the columns' clock runs only while EN is high, so that no column clock pin toggles in
    // power-down; the last edge it passes is the one on which EN falls, which closes the columns'
    // output latches
    fatramp_clock_gate column_gate (.CLK, .GATE(EN), .GCLK(COLUMN_CLK));

endmodule
