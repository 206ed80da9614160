`timescale 1ns / 1ps

// one row on LEVELS copies of the model, each with its own COL levels
module model_top #(
    parameter int LEVELS = 17,
    parameter real CS = 1.5e-12,
    parameter real CF = 3.0e-12,
    parameter real C_OFS = 125e-15,
    parameter real C_X = 4.8e-12,
    parameter real C_CSB = 1.6e-12,
    parameter real C_YC = 0.0,
    parameter real C_OC = 0.0,
    parameter real VDD = 1.2,
    parameter real A = 50.0,
    parameter real I_DIS = 293e-9,
    parameter real T_D = 50e-9,
    parameter real V_OS = 0.0,
    parameter real Q_AZ1 = 0.0,
    parameter real Q_AZ2 = 0.0,
    parameter real V_AZ = 0.6,
    parameter real CYCLE = 4.0,
    parameter real START = 100.0,
    parameter int SAMPLE_SIGNAL = 125,
    parameter int OFFSET_SIGNAL = 130,
    parameter int PIXEL_RESET_START = 135,
    parameter int COLUMN_HOLD = 300,
    parameter int SIGNAL_WINDOW_START = 230,
    parameter int SIGNAL_WINDOW_END = 1510,
    parameter int SAMPLE_RESET = 1570,
    parameter int OFFSET_RESET = 1575,
    parameter int RESET_WINDOW_START = 1615,
    parameter int RESET_WINDOW_END = 1871,
    parameter int ROW_END = 1875,
    parameter int CLEAR_WAKE_END = 25,
    parameter int CLEAR_PIXEL_START = 132,
    parameter int CLEAR_PIXEL_END = 190,
    parameter int CLEAR_RESET_START = 1510,
    parameter int CLEAR_RESET_END = 1535
);

  logic en = 0, sam = 0, az = 0, ofs = 0, dis = 0, clr = 0;
  real signal[LEVELS];
  real reset[LEVELS];
  real col[LEVELS];
  logic cmp[LEVELS];
  realtime window[2];
  realtime crossing[LEVELS][2];
  int phase = -1;

  for (genvar k = 0; k < LEVELS; k++) begin : column
    fatramp_column_model #(
        .CS(CS), .CF(CF), .C_OFS(C_OFS), .C_X(C_X), .C_CSB(C_CSB), .C_YC(C_YC), .C_OC(C_OC),
        .VDD(VDD), .A(A), .I_DIS(I_DIS), .T_D(T_D), .V_OS(V_OS), .Q_AZ1(Q_AZ1), .Q_AZ2(Q_AZ2),
        .V_AZ(V_AZ)
    ) model (
        .en(en), .sam(sam), .az(az), .ofs(ofs), .dis(dis), .clr(clr),
        .col(col[k]), .cmp(cmp[k])
    );

    always @(posedge cmp[k])
      if (phase >= 0 && crossing[k][phase] < 0 && $realtime > window[phase] + 10.0)
        crossing[k][phase] = $realtime - window[phase];
  end

  task automatic reach(input int cycle);
    #(START + cycle * CYCLE - $realtime);
  endtask

  initial begin
    int file, count;
    string name;

    if (!$value$plusargs("levels=%s", name)) $fatal(1, "model_top: no +levels=FILE");
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "model_top: cannot open %s", name);
    for (int k = 0; k < LEVELS; k++) begin
      count = $fscanf(file, "%f %f", signal[k], reset[k]);
      if (count != 2) $fatal(1, "model_top: %s holds fewer than %0d levels", name, LEVELS);
      crossing[k][0] = -1.0;
      crossing[k][1] = -1.0;
      col[k] = 0.0;
    end
    $fclose(file);

    // row controls at the sequencer's cycles
    reach(0);
    en = 1; sam = 1; az = 1; clr = 1;
    for (int k = 0; k < LEVELS; k++) col[k] = signal[k];
    reach(CLEAR_WAKE_END);
    clr = 0;
    reach(SAMPLE_SIGNAL);
    az = 0;
    reach(OFFSET_SIGNAL);
    ofs = 1;
    reach(CLEAR_PIXEL_START);
    clr = 1;
    reach(PIXEL_RESET_START + 15);
    for (int k = 0; k < LEVELS; k++) col[k] = reset[k];
    reach(CLEAR_PIXEL_END);
    clr = 0;
    reach(SIGNAL_WINDOW_START);
    dis = 1;
    window[0] = $realtime;
    phase = 0;
    reach(COLUMN_HOLD);
    sam = 0;
    reach(SIGNAL_WINDOW_END);
    dis = 0; ofs = 0; az = 1; clr = 1;
    reach(CLEAR_RESET_END);
    clr = 0;
    reach(SAMPLE_RESET);
    az = 0;
    reach(OFFSET_RESET);
    ofs = 1;
    reach(RESET_WINDOW_START);
    dis = 1;
    window[1] = $realtime;
    phase = 1;
    reach(RESET_WINDOW_END);
    dis = 0;
    reach(ROW_END);
    en = 0; sam = 0; ofs = 0;

    for (int k = 0; k < LEVELS; k++)
      $display("level %0d %.6e %.6e", k, crossing[k][0] * 1e-9, crossing[k][1] * 1e-9);
    $finish;
  end

endmodule
