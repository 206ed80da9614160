`timescale 1ns / 1ps

// parameters in SI units, delays converted to the 1 ns timescale
module fatramp_column_model #(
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
    parameter real V_AZ = 0.6
) (
    input logic en,
    input logic sam,
    input logic az,
    input logic ofs,
    input logic dis,
    input logic clr,
    input real col,
    output logic cmp
);

  // charge on X since the last auto-zero, which pulls Y down
  real charge = 0.0;
  real csb = 0.0;
  real offset_plate = 0.0;
  real x = V_AZ;
  real y = V_AZ;
  realtime last = 0;
  logic zeroing = 1'b1;
  logic discharging = 1'b0;
  logic stopped = 1'b0;
  logic holding = 1'b0;
  logic after_window = 1'b0;
  logic decision = 1'b0;
  logic wake = 1'b0;

  // Y per charge on X, with the amplifier's finite gain
  localparam real CF_LOOP = CF + (C_X - CF) / A;

  // charge at which Y - X reaches the comparator offset
  localparam real THRESHOLD = -CF_LOOP * V_OS * A / (A + 1.0);

  // With CSB held, Y and X move it, and it moves X back through Cs, so every charge on X is divided
  // by this factor.
  localparam real HOLD_FEEDBACK = 1.0 + CS * (C_YC - CS / A) / (C_CSB * CF_LOOP);

  initial cmp = 1'b0;

  // stop latch: CMP high in a window steers I_DIS to the dump until DIS falls, so Y stops once
  // CMP has followed the crossing
  always @(cmp, dis) begin
    if (!dis) stopped = 1'b0;
    else if (cmp) stopped = 1'b1;
  end

  always @(en, sam, az, ofs, dis, clr, col, wake, stopped) begin
    real delta;
    real step;
    real plate;
    real rate;
    real due;

    // discharge since the last event, in the state that held until now
    delta = discharging ? -I_DIS * ($realtime - last) * 1e-9 : 0.0;
    if (holding) delta = delta / HOLD_FEEDBACK;
    last = $realtime;

    // sampling switch: CSB follows COL, and is held once it opens
    step = 0.0;
    if (sam) begin
      step = CS * (col - csb);
      csb = col;
    end
    holding = !sam;

    // offset step, straight onto X and through the held CSB
    plate = ofs ? VDD : 0.0;
    step = step + C_OFS * (plate - offset_plate);
    if (holding) step = (step + CS * C_OC / C_CSB * (plate - offset_plate)) / HOLD_FEEDBACK;
    offset_plate = plate;
    delta = delta + step;

    // Each auto-zero release leaves its own residue on X. It also holds what the discharge and
    // sampling switches inject before the crossing.
    if (az || !en) charge = 0.0;
    else if (zeroing) charge = (after_window ? Q_AZ2 : Q_AZ1) + delta;
    else charge = charge + delta;
    zeroing = az || !en;
    if (!en) after_window = 1'b0;
    else if (dis) after_window = 1'b1;
    discharging = en && dis && !stopped;

    // amplifier output about its auto-zero level; CLR holds Y low
    y = clr ? 0.0 : V_AZ - charge / CF_LOOP;
    if (y < 0.0) y = 0.0;
    if (y > VDD) y = VDD;
    x = V_AZ - (y - V_AZ) / A;

    // comparator, held low while AZ is high, with 0.1 ps of margin for the wake-up's rounding to the
    // time step
    rate = I_DIS / (holding ? HOLD_FEEDBACK : 1.0);
    decision = en && !clr && !zeroing && charge <= THRESHOLD + rate * 1e-13;

    // wake up again when the discharge brings Y to the threshold
    if (discharging && !zeroing && !decision) begin
      due = $ceil((charge - THRESHOLD) / rate * 1e12) * 1e-3;
      fork
        #(due) wake = ~wake;
      join_none
    end
  end

  // The comparator's last pole swallows a decision shorter than its delay, such as the one between
  // an auto-zero release and the offset step, so CMP takes only a decision that has held for T_D.
  logic delayed = 1'b0;
  realtime decided = 0;
  always @(decision) begin
    decided = $realtime;
    delayed <= #(T_D * 1e9) decision;
  end
  always @(delayed) if ($realtime - decided >= T_D * 1e9 - 1e-3) cmp = delayed;

endmodule
