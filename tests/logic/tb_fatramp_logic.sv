`timescale 1ns / 1ps

module tb_fatramp_logic;

    localparam real PERIOD = 4.0;
    // the phase table comes from the row timing that the analog benches use, as defines
    localparam int ROW_CYCLES = `ROW_ROW_LENGTH;
    localparam int SIGNAL_WIDTH = `ROW_SIGNAL_WINDOW_END - `ROW_SIGNAL_WINDOW_START;
    localparam int RESET_WIDTH = `ROW_RESET_WINDOW_END - `ROW_RESET_WINDOW_START;
    // the column ignores the first two edges of each window while its synchronizer refills
    localparam int FLUSH = 2;
    localparam int NEVER = -1;
    localparam int RESET_WATCH = 100;
    // VDDC settles within this time after EN, at the slow corner (cells/logic_supply.spice)
    localparam real SUPPLY_SETTLE = 200.0;
    // window clock edges after a crossing: two through the synchronizer, one to stop
    localparam int EDGES_AFTER_CROSSING = 3;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b0;
    logic       CMP = 1'b0;
    logic [5:0] PEDESTAL = '0;
    logic       clock_running = 1'b1;

    logic       EN, SAM, AZ, OFS, DIS, CLR, PX_SEL, PX_RST;
    logic       LOAD, UP, DOWN, LATCH, COLUMN_CLK;
    logic [9:0] D;
    logic       VALID;

    int failures = 0;
    int checks = 0;
    int reset_unknowns = 0;
    integer seed = 1870;

    always #(PERIOD / 2) if (clock_running) CLK = !CLK;

    fatramp_sequencer sequencer (
        .CLK, .RST_N, .START,
        .EN, .SAM, .AZ, .OFS, .DIS, .CLR, .PX_SEL, .PX_RST,
        .LOAD, .UP, .DOWN, .LATCH, .COLUMN_CLK
    );

    // the real-number column model converts its column level for the rows that use it; the other
    // rows place the comparator's edges by hand
    logic use_model = 1'b0;
    logic model_cmp;
    logic column_cmp;
    real  column_level = 0.0;

    fatramp_column_model analog (
        .en(EN), .sam(SAM), .az(AZ), .ofs(OFS), .dis(DIS), .clr(CLR),
        .col(column_level), .cmp(model_cmp)
    );

    assign column_cmp = use_model ? model_cmp : CMP;

    fatramp_column_logic column (
        .CLK(COLUMN_CLK), .RST_N, .EN, .CMP(column_cmp), .PEDESTAL,
        .LOAD, .UP, .DOWN, .LATCH,
        .D, .VALID
    );

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    function automatic int low(input int a, input int b);
        return a < b ? a : b;
    endfunction

    // reference model of the phase table

    int  row_cycle = 0;
    bit  row_active = 1'b0;
    bit  row_latched = 1'b0;
    int  window_edges = 0;
    int  column_edges = 0;

    function automatic bit during(input int c, input int first, input int last);
        return c >= first && c < last;
    endfunction

    function automatic logic [11:0] expected_phase(input int c, input bit active);
        logic [11:0] phase;
        phase = '0;
        // SAM and AZ are asserted in power-down, between rows and in the row's last cycles
        phase[10] = 1'b1;
        phase[9] = 1'b1;
        if (active) begin
            phase[11] = during(c, 0, `ROW_ROW_END);                                        // EN
            phase[10] = !during(c, `ROW_COLUMN_HOLD, `ROW_ROW_END);                        // SAM
            phase[9]  = !(during(c, `ROW_SAMPLE_SIGNAL, `ROW_SIGNAL_WINDOW_END)
                          || during(c, `ROW_SAMPLE_RESET, `ROW_ROW_END));                  // AZ
            phase[8]  = during(c, `ROW_OFFSET_SIGNAL, `ROW_SIGNAL_WINDOW_END)
                        || during(c, `ROW_OFFSET_RESET, `ROW_ROW_END);                      // OFS
            phase[7]  = during(c, `ROW_SIGNAL_WINDOW_START, `ROW_SIGNAL_WINDOW_END)
                        || during(c, `ROW_RESET_WINDOW_START, `ROW_RESET_WINDOW_END);       // DIS
            phase[6]  = during(c, 0, `ROW_CLEAR_WAKE_END)
                        || during(c, `ROW_CLEAR_PIXEL_START, `ROW_CLEAR_PIXEL_END)
                        || during(c, `ROW_CLEAR_RESET_START, `ROW_CLEAR_RESET_END);         // CLR
            phase[5]  = during(c, 0, `ROW_ROW_END);                                        // PX_SEL
            phase[4]  = during(c, `ROW_PIXEL_RESET_START, `ROW_PIXEL_RESET_END);            // PX_RST
            phase[3]  = during(c, `ROW_LOAD, `ROW_LOAD + 1);                                // LOAD
            phase[2]  = during(c, `ROW_SIGNAL_WINDOW_START, `ROW_SIGNAL_WINDOW_END);        // UP
            phase[1]  = during(c, `ROW_RESET_WINDOW_START, `ROW_RESET_WINDOW_END);          // DOWN
            phase[0]  = during(c, `ROW_ROW_END - 1, `ROW_ROW_END);                          // LATCH
        end
        return phase;
    endfunction

    string phase_names [12] = '{"EN", "SAM", "AZ", "OFS", "DIS", "CLR", "PX_SEL",
                                "PX_RST", "LOAD", "UP", "DOWN", "LATCH"};

    bit [11:0] phase_failed = '0;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            row_active = 1'b0;
            row_cycle = 0;
            row_latched = 1'b0;
        end else if (START && (!row_active || row_cycle == ROW_CYCLES - 1)) begin
            if (row_active && window_edges > 1 + SIGNAL_WIDTH + RESET_WIDTH)
                fail($sformatf("window clock ran %0d edges in the row", window_edges));
            row_active = 1'b1;
            row_cycle = 0;
            phase_failed = '0;
            window_edges = 0;
            column_edges = 0;
        end else if (row_active) begin
            if (row_cycle == ROW_CYCLES - 1) begin
                row_active = 1'b0;
                if (window_edges > 1 + SIGNAL_WIDTH + RESET_WIDTH)
                    fail($sformatf("window clock ran %0d edges in the row", window_edges));
            end else begin
                row_cycle++;
            end
        end
    end

    always @(posedge CLK) begin
        logic [11:0] expected, seen;
        #1;
        if (RST_N) begin
            expected = expected_phase(row_cycle, row_active);
            seen = {EN, SAM, AZ, OFS, DIS, CLR, PX_SEL, PX_RST, LOAD, UP, DOWN, LATCH};
            checks++;
            for (int i = 0; i < 12; i++) begin
                if (seen[11 - i] !== expected[11 - i] && !phase_failed[11 - i]) begin
                    phase_failed[11 - i] = 1'b1;
                    fail($sformatf("%s is %b in cycle %0d of the row (active %0d), expected %b",
                                   phase_names[i], seen[11 - i], row_cycle, row_active,
                                   expected[11 - i]));
                end
            end
            if (row_active && row_cycle >= `ROW_LOAD && row_cycle < `ROW_ROW_END && VALID !== 1'b0)
                fail($sformatf("VALID is %b in cycle %0d", VALID, row_cycle));
            if (row_active && row_cycle >= `ROW_ROW_END && VALID !== 1'b1)
                fail($sformatf("VALID is %b in cycle %0d", VALID, row_cycle));
        end
    end

    // the column clock passes the edges that start cycles 1 to row_end and no other, so the
    // output latches close on the edge on which EN falls and no column clock pin toggles in
    // power-down

    always @(posedge COLUMN_CLK) begin
        checks++;
        if (!EN)
            fail($sformatf("column clock ran with EN low in cycle %0d (active %0d)", row_cycle, row_active));
        else if (CLK !== 1'b1)
            fail($sformatf("column clock rose without the clock in cycle %0d", row_cycle));
        else if (row_active)
            column_edges++;
    end

    always @(posedge CLK) begin
        #1;
        if (RST_N && row_active && row_cycle == `ROW_ROW_END) begin
            checks++;
            if (column_edges != `ROW_ROW_END)
                fail($sformatf("column clock ran %0d edges in the row, expected %0d", column_edges, `ROW_ROW_END));
        end
    end

    // the count clock runs only for LOAD and the windows, and stops soon after the crossing

    bit clock_allowed = 1'b0;
    bit crossing_seen = 1'b0;
    int edges_after_crossing = 0;

    always @(negedge CLK) clock_allowed = LOAD || UP || DOWN;

    always @(posedge CMP) begin
        if (DIS && column.count.armed === 1'b1 && column.count.flushing === 1'b0) begin
            crossing_seen = 1'b1;
            edges_after_crossing = 0;
        end
    end

    always @(negedge DIS) crossing_seen = 1'b0;

    // edges from a clock gate whose supply is off are not counted
    always @(posedge column.count.window_clock) begin
        if (column.count.window_clock === 1'b1 && EN) begin
            window_edges++;
            if (RST_N && !clock_allowed)
                fail($sformatf("count clock ran outside LOAD and the windows in cycle %0d", row_cycle));
            if (crossing_seen && ++edges_after_crossing == EDGES_AFTER_CROSSING + 1)
                fail($sformatf("count clock still runs %0d edges after the crossing in cycle %0d",
                               EDGES_AFTER_CROSSING + 1, row_cycle));
        end
    end

    // output latch opens in the low half of the cycle before the row's end, and holds through
    // the power-down
    always @(D) begin
        if (RST_N && $time > 0
            && !(row_active && row_cycle == `ROW_ROW_END - 1 && !CLK)
            && !(row_active && row_cycle == `ROW_ROW_END))
            fail($sformatf("D changed to %0d in cycle %0d", D, row_cycle));
    end

    always @(VALID) begin
        if (RST_N && $time > 0
            && !(row_active && row_cycle == `ROW_LOAD && LOAD && !VALID)
            && !(row_active && row_cycle == `ROW_ROW_END - 1 && !CLK && VALID))
            fail($sformatf("VALID changed to %0d in cycle %0d", VALID, row_cycle));
    end

    // VDDC: the counting part loses its state while EN is low, and LOAD must come after its
    // supply has settled and before the signal window
    realtime enabled_at = 0;

    always @(posedge EN) enabled_at = $realtime;

    always @(negedge EN) begin
        force column.count.cmp_meta = 1'bx;
        force column.count.cmp_sync = 1'bx;
        force column.count.window_was_up = 1'bx;
        force column.count.window_was_up_late = 1'bx;
        force column.count.armed = 1'bx;
        force column.count.stopped = 1'bx;
        force column.count.window_gate.gate_latched = 1'bx;
        force column.count.control_gate.gate_latched = 1'bx;
        force column.count.signal_gate.gate_latched = 1'bx;
        force column.count.reset_gate.gate_latched = 1'bx;
        force column.count.CODE_N = 'x;
        #0.5;
        release column.count.cmp_meta;
        release column.count.cmp_sync;
        release column.count.window_was_up;
        release column.count.window_was_up_late;
        release column.count.armed;
        release column.count.stopped;
        release column.count.window_gate.gate_latched;
        release column.count.control_gate.gate_latched;
        release column.count.signal_gate.gate_latched;
        release column.count.reset_gate.gate_latched;
        checks++;
        if (column.hold.code !== '1)
            fail($sformatf("isolation passes %b with EN low", column.hold.code));
        wait (EN);
        release column.count.CODE_N;
    end

    for (genvar i = 0; i < 11; i++) begin : lose_signal_count
        always @(negedge EN) begin
            force column.count.signal_stage[i].stage.Q = 1'bx;
            #0.5 release column.count.signal_stage[i].stage.Q;
        end
    end

    for (genvar i = 0; i < 8; i++) begin : lose_reset_count
        always @(negedge EN) begin
            force column.count.reset_stage[i].stage.Q = 1'bx;
            #0.5 release column.count.reset_stage[i].stage.Q;
        end
    end

    always @(posedge LOAD) begin
        checks++;
        if (!EN || $realtime - enabled_at < SUPPLY_SETTLE)
            fail($sformatf("LOAD %0.1f ns after EN, before VDDC has settled", $realtime - enabled_at));
        if (row_cycle >= `ROW_SIGNAL_WINDOW_START)
            fail($sformatf("LOAD in cycle %0d, after the signal window opened", row_cycle));
    end

    // unknown outputs after reset

    task automatic count_unknowns(input int cycles);
        logic [23:0] outputs;
        repeat (cycles) begin
            @(posedge CLK);
            #1;
            outputs = {EN, SAM, AZ, OFS, DIS, CLR, PX_SEL, PX_RST, LOAD, UP, DOWN, LATCH, COLUMN_CLK, D,
                       VALID};
            for (int i = 0; i < 24; i++)
                if ($isunknown(outputs[i])) reset_unknowns++;
        end
    endtask

    // one conversion with a comparator stand-in

    function automatic int window_count(input int width, input bit rest_high, input int fall,
                                        input int rise);
        int first, last;
        last = rise == NEVER ? width - FLUSH : low(rise, width - FLUSH);
        first = !rest_high ? 0 : fall == NEVER ? width - FLUSH : low(fall, width - FLUSH);
        return last > first ? last - first : 0;
    endfunction

    function automatic real jitter();
        // crossing phase within the cycle, kept 0.2 ns clear of the clock edges
        return 0.2 + (PERIOD - 0.4) * ($unsigned($random(seed)) % 1000) / 1000.0;
    endfunction

    task automatic drive_window(input bit rest_high, input int fall, input int rise);
        real fall_at, rise_at;
        @(posedge DIS);
        fall_at = fall * PERIOD + jitter();
        rise_at = rise * PERIOD + jitter();
        fork
            if (rest_high && fall != NEVER) #(fall_at) CMP = 1'b0;
            if (rise != NEVER) #(rise_at) CMP = 1'b1;
        join_none
    endtask

    // rows run back to back when the previous one is still active
    task automatic start_row();
        @(negedge CLK);
        while (row_active && row_cycle != ROW_CYCLES - 1) @(negedge CLK);
        START = 1'b1;
        @(negedge CLK) START = 1'b0;
    endtask

    task automatic convert(input string name, input int pedestal,
                           input bit sig_rest, input int sig_fall, input int sig_rise,
                           input bit rst_rest, input int rst_fall, input int rst_rise);
        int expected, total;
        PEDESTAL = 6'(pedestal);
        total = window_count(SIGNAL_WIDTH, sig_rest, sig_fall, sig_rise)
              - window_count(RESET_WIDTH, rst_rest, rst_fall, rst_rise) + pedestal;
        expected = total < 0 ? 0 : total > 1023 ? 1023 : total;

        start_row();

        // comparator rests high or low after each auto-zero and offset step
        @(posedge OFS) #1.3 CMP = sig_rest;
        drive_window(sig_rest, sig_fall, sig_rise);
        @(posedge AZ) #0.7 CMP = 1'b1;
        @(posedge OFS) #1.1 CMP = rst_rest;
        drive_window(rst_rest, rst_fall, rst_rise);

        @(posedge VALID);
        #1;
        checks++;
        if (D !== 10'(expected))
            fail($sformatf("%s: D = %0d, expected %0d (before clamp %0d)", name, D, expected, total));
        else
            $display("pass %s: D = %0d", name, D);
    endtask

    task automatic convert_normal(input string name, input int pedestal, input int sig_rise,
                                  input int rst_rise);
        convert(name, pedestal, 1'b0, NEVER, sig_rise, 1'b0, NEVER, rst_rise);
    endtask

    // one conversion on the model: the column steps from its signal level to its reset level during
    // PX_RST, and the code must be the difference of the model's two crossing times in clock periods,
    // within one count for the phase of each crossing
    task automatic convert_model(input string name, input int pedestal, input real signal_level,
                                 input real reset_level);
        realtime window_start, signal_time, reset_time;
        int expected;
        PEDESTAL = 6'(pedestal);
        use_model = 1'b1;
        column_level = signal_level;
        start_row();
        @(posedge PX_RST) #(10 * PERIOD) column_level = reset_level;
        @(posedge DIS) window_start = $realtime;
        @(posedge model_cmp) signal_time = $realtime - window_start;
        @(posedge DIS) window_start = $realtime;
        @(posedge model_cmp) reset_time = $realtime - window_start;
        @(posedge VALID);
        #1;
        expected = $rtoi((signal_time - reset_time) / PERIOD + 0.5) + pedestal;
        expected = expected < 0 ? 0 : expected > 1023 ? 1023 : expected;
        checks++;
        if (D > expected + 1 || D + 1 < expected)
            fail($sformatf("%s: model row coded %0d, expected %0d from its crossings", name, D, expected));
        use_model = 1'b0;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(negedge CLK);
    endtask

    initial begin
        // reset
        idle(5);
        RST_N = 1'b1;
        count_unknowns(RESET_WATCH);

        // normal codes
        convert_normal("dark", 0, 128, 128);
        convert_normal("one code", 0, 129, 128);
        convert_normal("quarter", 0, 128 + 256, 128);
        convert_normal("mid", 0, 128 + 512, 128);
        convert_normal("late reset level", 0, 150 + 700, 150);
        convert_normal("top code", 0, 128 + 1023, 128);
        for (int level = 0; level < 6; level++) begin
            int sig;
            sig = 128 + 25 + ($unsigned($random(seed)) % 1000);
            convert_normal($sformatf("level %0d", level), 0, sig, 128 + 25);
        end

        // rows converted by the model
        convert_model("model dark", 16, 2.0, 2.0);
        convert_model("model quarter", 16, 1.8, 2.0);
        convert_model("model mid", 0, 1.6, 2.0);
        convert_model("model near full scale", 0, 1.22, 2.0);
        convert_model("model top, pedestal 16", 16, 1.22, 2.0);

        // comparator high at the window start (F2)
        convert("early signal", 0, 1'b1, 5, 405, 1'b0, NEVER, 130);
        convert("early reset", 0, 1'b0, NEVER, 405, 1'b1, 7, 130);
        convert("early both", 0, 1'b1, 3, 405, 1'b1, 3, 130);
        convert("early at the first edge", 0, 1'b1, 0, 300, 1'b1, 1, 140);
        convert("never low in signal", 0, 1'b1, NEVER, NEVER, 1'b0, NEVER, 130);
        convert("stopped at once", 0, 1'b0, NEVER, 1, 1'b0, NEVER, 1);

        // late or no crossing
        convert_normal("over range by one", 0, 128 + 1024, 128);
        convert_normal("signal never crosses", 0, NEVER, 128);
        convert_normal("neither crosses", 0, NEVER, NEVER);
        convert_normal("signal crosses after the window", 0, SIGNAL_WIDTH + 40, 128);
        convert_normal("reset never crosses", 0, 1200, NEVER);

        // pedestal (F3)
        convert_normal("dark, pedestal 16", 16, 130, 130);
        convert_normal("mid, pedestal 16", 16, 130 + 400, 130);
        convert_normal("slightly negative, pedestal 16", 16, 120, 130);
        convert_normal("top, pedestal 16", 16, 130 + 1007, 130);
        convert_normal("over range, pedestal 16", 16, 130 + 1008, 130);
        convert_normal("full count, pedestal 63", 63, NEVER, 0);

        // negative results (F5)
        convert_normal("minus one", 0, 127, 128);
        convert_normal("negative, pedestal 16", 16, 100, 130);
        convert_normal("most negative", 0, 0, NEVER);

        // back-to-back rows against rows after a pause
        fork
            convert_normal("after a pause", 0, 400, 128);
            begin
                // START during a row is ignored
                repeat (700) @(negedge CLK);
                START = 1'b1;
                @(negedge CLK) START = 1'b0;
            end
        join
        idle(200);
        convert_normal("after a long pause", 0, 500, 128);

        // clock stopped in power-down
        idle(200);
        @(negedge CLK) clock_running = 1'b0;
        #5000;
        clock_running = 1'b1;
        convert_normal("after a stopped clock", 0, 600, 128);

        // reset in the middle of a row
        PEDESTAL = '0;
        start_row();
        repeat (800) @(negedge CLK);
        #0.9 RST_N = 1'b0;
        #1;
        checks++;
        if ({EN, SAM, AZ, OFS, DIS, CLR, PX_SEL, PX_RST, LOAD, UP, DOWN, LATCH, D, VALID} !== '0)
            fail("outputs not cleared by an asynchronous reset");
        idle(3);
        RST_N = 1'b1;
        count_unknowns(RESET_WATCH);
        CMP = 1'b0;
        convert_normal("after a reset", 0, 700, 128);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("bench complete");
        $finish;
    end

    initial begin
        #(80 * ROW_CYCLES * PERIOD);
        fail("watchdog: the bench did not finish");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("bench complete");
        $finish;
    end

endmodule
