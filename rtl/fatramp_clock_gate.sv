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
