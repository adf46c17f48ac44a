// Model over a ramp of pixel steps

`timescale 1ns / 1ps

module kc_model_ramp;

  localparam real CLOCK_NS = 50.0;
  localparam real ROW_NS = 5000.0;
  localparam real START_NS = 2000.0;
  localparam real EDGE_NS = 20.0;
  localparam real COLUMN_TAU_NS = 10.0;
  localparam real PIXEL_LEVEL_V = 2.2;
  localparam int STEP_CYCLE = 57;
  localparam int RESET_READ_CYCLE = 55;
  localparam int EARLY_READ_CYCLE = 59;
  localparam int SIGNAL_READ_CYCLE = 11;
  localparam real READ_BEFORE_NS = 10.0;

  // The model steps on whole nanoseconds, so the early read, taken while the output moves, waits
  // 0.1 ns past the step that it reads rather than racing it
  localparam real EARLY_READ_AFTER_NS = 0.1;
  localparam int LEAD_ROWS = 2;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [1:0] code;
  logic rst, shr, shs, smp, busy, en_cf1, en_cf2;
  real col, vdda, out, hold;

  int steps;
  int gain;
  real full_scale_v;
  string record;
  int file;

  kc_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .start(start), .gain(code),
    .rst(rst), .shr(shr), .shs(shs), .smp(smp), .busy(busy), .en_cf1(en_cf1), .en_cf2(en_cf2)
  );

  kc_channel_model #(.STEP_NS(1.0)) model (
    .rst(rst), .smp(smp), .en_cf1(en_cf1), .en_cf2(en_cf2), .col(col), .vdda(vdda), .out(out), .hold(hold)
  );

  // Step of each row: two lead-in rows of full scale and half of it, then equal steps from 0 to
  // full scale, and none after the ramp
  function automatic real row_step(input int row);
    if (row == 0)
      return full_scale_v;
    if (row == 1)
      return full_scale_v / 2.0;
    if (row - LEAD_ROWS >= steps)
      return 0.0;
    return full_scale_v * (row - LEAD_ROWS) / (steps - 1);
  endfunction

  // Pixel column: each row's step falls over 20 ns at cycle 57 and recovers over 20 ns when the
  // next row starts
  function automatic real column_at(input real now);
    real since, into;
    int row;
    if (now < START_NS)
      return PIXEL_LEVEL_V;
    row = int'($floor((now - START_NS) / ROW_NS));
    since = now - START_NS - row * ROW_NS;
    into = since - STEP_CYCLE * CLOCK_NS;
    if (since < EDGE_NS && row > 0)
      return PIXEL_LEVEL_V - row_step(row - 1) * (1.0 - since / EDGE_NS);
    if (into < 0.0)
      return PIXEL_LEVEL_V;
    if (into < EDGE_NS)
      return PIXEL_LEVEL_V - row_step(row) * into / EDGE_NS;
    return PIXEL_LEVEL_V - row_step(row);
  endfunction

  // 20 MHz clock, rising at every multiple of 50 ns
  always #(CLOCK_NS / 2.0) clk = ~clk;

  // Drive the column through the pixel's 5 kOhm into the 2 pF column line, as the transistor
  // bench does, so that the early read sees the same edge. Cs adds little to this load while the
  // summing node follows the edge, since the loop is five to eight times slower.
  always #1 col = column_at($realtime) + (col - column_at($realtime)) * $exp(-1.0 / COLUMN_TAU_NS);

  initial begin
    if (!$value$plusargs("steps=%d", steps) || steps < 2)
      $fatal(1, "kc_model_ramp: +steps=N with N of at least 2 is needed");
    if (!$value$plusargs("full_scale=%f", full_scale_v) || full_scale_v <= 0.0)
      $fatal(1, "kc_model_ramp: +full_scale=V with a positive V is needed");
    if (!$value$plusargs("gain=%d", gain))
      $fatal(1, "kc_model_ramp: +gain=N with N of 2, 4 or 8 is needed");
    case (gain)
      2:       code = 2'b10;
      4:       code = 2'b00;
      8:       code = 2'b01;
      default: $fatal(1, "kc_model_ramp: +gain=%0d is no setting", gain);
    endcase
    if (!$value$plusargs("vdda=%f", vdda) || vdda <= 0.0)
      $fatal(1, "kc_model_ramp: +vdda=V with a positive V is needed");
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "kc_model_ramp: +record=PATH is needed");
    file = $fopen(record, "w");
    if (file == 0)
      $fatal(1, "kc_model_ramp: cannot write %s", record);
    col = PIXEL_LEVEL_V;

    // Release reset and raise start before the edge at 2 us, which begins row 0
    #1501 rst_n = 1'b1;
    #475 start = 1'b1;
  end

  // Read each measured row's samples 10 ns before their conversion windows end, and the hold
  // early in SHS
  initial begin : reads
    int row;
    real reset_read, early_read, signal_read;
    for (int measured = 0; measured < steps; measured++) begin
      row = measured + LEAD_ROWS;
      reset_read = START_NS + row * ROW_NS + RESET_READ_CYCLE * CLOCK_NS - READ_BEFORE_NS;
      early_read = START_NS + row * ROW_NS + EARLY_READ_CYCLE * CLOCK_NS + EARLY_READ_AFTER_NS;
      signal_read = START_NS + (row + 1) * ROW_NS + SIGNAL_READ_CYCLE * CLOCK_NS - READ_BEFORE_NS;
      #(reset_read - $realtime);
      $fdisplay(file, "step_%0d = %.9e", measured, row_step(row));
      $fdisplay(file, "reset_%0d = %.9e", measured, hold);
      #(early_read - $realtime);
      $fdisplay(file, "early_%0d = %.9e", measured, hold);
      #(signal_read - $realtime);
      $fdisplay(file, "signal_%0d = %.9e", measured, hold);
      if (measured % 64 == 63)
        $display("kc_model_ramp: %0d of %0d rows read", measured + 1, steps);
    end
    $fdisplay(file, "rows = %0d", steps);
    $fclose(file);
    $display("kc_model_ramp: %0d rows written to %0s", steps, record);
    $finish;
  end

endmodule
