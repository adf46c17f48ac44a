// Row sequencer testbench

`timescale 1ns / 1ps

module sequencer_check #(
  parameter string NAME                  = "default",
  parameter int    ROW_CYCLES            = 100,
  parameter int    RESET_END             = 10,
  parameter int    SHR_BEGIN             = 11,
  parameter int    SHR_END               = 43,
  parameter int    SHS_BEGIN             = 55,
  parameter int    SHS_END               = 89,
  parameter int    RESET_CONVERT_CYCLES  = 12,
  parameter int    SIGNAL_CONVERT_CYCLES = 11
) (
  input  logic clk,
  input  logic go,
  output logic done,
  output int   failures,
  output logic       rst_n,
  output logic       start,
  output logic [1:0] gain,
  input  logic       rst,
  input  logic       shr,
  input  logic       shs,
  input  logic       smp,
  input  logic       busy,
  input  logic       en_cf1,
  input  logic       en_cf2
);

  localparam int RST  = 0;
  localparam int SHR  = 1;
  localparam int SHS  = 2;
  localparam int SMP  = 3;
  localparam int BUSY = 4;
  localparam int TRACE_LENGTH = 4 * ROW_CYCLES + 64;

  // Outputs while no row runs: RST alone, so the summing node is parked at the output
  localparam logic [4:0] IDLE = 5'b00001;

  // Feedback enables {en_cf2, en_cf1} after reset, for gain 4
  localparam logic [1:0] RESET_ENABLES = 2'b01;

  logic [4:0] outputs;
  logic [4:0] trace [0:TRACE_LENGTH-1];
  logic       released = 1'b0;
  realtime    last_rise = 0.0;

  assign outputs = {busy, smp, shs, shr, rst};

  function automatic string signal_name(int index);
    case (index)
      RST:     return "rst";
      SHR:     return "shr";
      SHS:     return "shs";
      SMP:     return "smp";
      default: return "busy";
    endcase
  endfunction

  task automatic fail(string message);
    failures++;
    $display("[%s] FAIL at %0t ns: %s", NAME, $time, message);
  endtask

  // Compute the expected outputs of a cycle
  function automatic logic [4:0] expected_at(int cycle, int rows);
    int phase;
    logic [4:0] value;
    value = IDLE;
    if (cycle >= 0 && cycle < rows * ROW_CYCLES) begin
      phase       = cycle % ROW_CYCLES;
      value[RST]  = phase < RESET_END;
      value[SHR]  = phase >= SHR_BEGIN && phase < SHR_END;
      value[SHS]  = phase >= SHS_BEGIN && phase < SHS_END;
      value[SMP]  = value[SHR] | value[SHS];
      value[BUSY] = 1'b1;
    end
    return value;
  endfunction

  // Flag changes away from a rising edge
  always @(posedge clk) last_rise = $realtime;

  always @(rst, shr, shs, smp, busy) begin
    if (rst_n === 1'b1 && $realtime != last_rise)
      fail($sformatf("outputs changed to %b away from a rising clock edge", outputs));
  end

  // Flag unknown outputs after reset
  always @(negedge clk) begin
    if (released && $isunknown(outputs))
      fail($sformatf("unknown output %b", outputs));
  end

  task automatic expect_idle(string where);
    if (outputs !== IDLE)
      fail($sformatf("%s: outputs %b, expected %b (rst alone)", where, outputs, IDLE));
  endtask

  // Feedback enables of a gain code: 00 and 11 give 4, 01 gives 8, 10 gives 2
  function automatic logic [1:0] enables_of(logic [1:0] code);
    case (code)
      2'b01:   return 2'b00;
      2'b10:   return 2'b11;
      default: return 2'b01;
    endcase
  endfunction

  task automatic expect_enables(logic [1:0] expected, string where);
    if ({en_cf2, en_cf1} !== expected)
      fail($sformatf("%s: en_cf2 en_cf1 = %b, expected %b", where, {en_cf2, en_cf1}, expected));
  endtask

  task automatic apply_reset();
    $display("[%s] asynchronous reset", NAME);
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    #1 expect_idle("reset asserted");
    expect_enables(RESET_ENABLES, "reset asserted");
    repeat (3) begin
      @(negedge clk);
      expect_idle("during reset");
      expect_enables(RESET_ENABLES, "during reset");
    end
    rst_n    = 1'b1;
    released = 1'b1;
    repeat (3) begin
      @(negedge clk);
      expect_idle("idle after reset");
    end
  endtask

  // Sample once per cycle at the falling edge
  task automatic record(int samples);
    for (int index = 1; index < samples; index++) begin
      @(negedge clk);
      trace[index] = outputs;
    end
  endtask

  task automatic check_edges(int samples, int rows);
    for (int bit_index = 0; bit_index <= BUSY; bit_index++) begin
      string actual_edges;
      string expected_edges;
      logic [4:0] previous;
      logic [4:0] current;
      actual_edges   = "";
      expected_edges = "";
      for (int index = 1; index < samples; index++) begin
        if (trace[index][bit_index] !== trace[index-1][bit_index])
          actual_edges = {actual_edges, $sformatf(" %s%0d",
                          trace[index][bit_index] ? "+" : "-", index - 1)};
        previous = expected_at(index - 2, rows);
        current  = expected_at(index - 1, rows);
        if (current[bit_index] != previous[bit_index])
          expected_edges = {expected_edges, $sformatf(" %s%0d",
                            current[bit_index] ? "+" : "-", index - 1)};
      end
      if (actual_edges == expected_edges)
        $display("[%s]   %-4s edges at cycles%s: ok", NAME, signal_name(bit_index), actual_edges);
      else
        fail($sformatf("%s edges at cycles%s, expected%s",
                       signal_name(bit_index), actual_edges, expected_edges));
    end
  endtask

  task automatic check_overlap(int samples);
    int violations;
    violations = 0;
    for (int index = 1; index < samples; index++) begin
      logic [4:0] current;
      logic [4:0] previous;
      current    = trace[index];
      previous = trace[index-1];
      if (current[RST] && current[SMP]) begin
        violations++;
        fail($sformatf("rst and smp both high in cycle %0d", index - 1));
      end
      if (current[SHR] && current[SHS]) begin
        violations++;
        fail($sformatf("shr and shs both high in cycle %0d", index - 1));
      end
      if (current[SMP] !== (current[SHR] | current[SHS])) begin
        violations++;
        fail($sformatf("smp is not shr or shs in cycle %0d", index - 1));
      end
      if (current[SMP] && !previous[SMP] && previous[RST]) begin
        violations++;
        fail($sformatf("smp rises in cycle %0d less than a cycle after rst falls", index - 1));
      end
      if (current[RST] && !previous[RST] && previous[SMP]) begin
        violations++;
        fail($sformatf("rst rises in cycle %0d less than a cycle after smp falls", index - 1));
      end
      if (current[SMP] && !current[BUSY]) begin
        violations++;
        fail($sformatf("smp without busy in cycle %0d", index - 1));
      end
      if (!current[RST] && !current[BUSY]) begin
        violations++;
        fail($sformatf("rst low while no row runs in cycle %0d", index - 1));
      end
    end
    if (violations == 0)
      $display("[%s]   non-overlap and one-cycle gaps: ok", NAME);
  endtask

  // Measure the windows from each smp fall
  task automatic check_windows(int samples, int rows);
    int reset_windows;
    int signal_windows;
    int length;
    reset_windows  = 0;
    signal_windows = 0;
    for (int index = 1; index < samples; index++) begin
      if (trace[index-1][SMP] && !trace[index][SMP]) begin
        length = 0;
        if (trace[index-1][SHR]) begin
          reset_windows++;
          while (index + length < samples && !trace[index+length][SMP] && trace[index+length][BUSY])
            length++;
          if (length != RESET_CONVERT_CYCLES)
            fail($sformatf("reset conversion from cycle %0d lasts %0d cycles, expected %0d",
                           index - 1, length, RESET_CONVERT_CYCLES));
        end else begin
          signal_windows++;
          while (index + length < samples && !trace[index+length][RST] && trace[index+length][BUSY])
            length++;
          if (length != SIGNAL_CONVERT_CYCLES)
            fail($sformatf("signal conversion from cycle %0d lasts %0d cycles, expected %0d",
                           index - 1, length, SIGNAL_CONVERT_CYCLES));
        end
      end
    end
    if (reset_windows != rows || signal_windows != rows)
      fail($sformatf("found %0d reset and %0d signal conversion windows, expected %0d of each",
                     reset_windows, signal_windows, rows));
    else
      $display("[%s]   conversion windows of %0d and %0d cycles, %0d of each: ok",
               NAME, RESET_CONVERT_CYCLES, SIGNAL_CONVERT_CYCLES, rows);
  endtask

  // Start rows, drop start, check the trace
  task automatic run_rows(string label, int rows, int hold_cycles, bit from_reset);
    int samples;
    samples = rows * ROW_CYCLES + ROW_CYCLES + 12;
    $display("[%s] %s", NAME, label);
    @(negedge clk);
    trace[0] = outputs;
    if (trace[0] !== IDLE)
      fail($sformatf("not idle before the run: %b", trace[0]));
    if (from_reset) begin
      rst_n    = 1'b1;
      released = 1'b1;
    end else begin
      start = 1'b1;
    end
    fork
      record(samples);
      begin
        repeat (hold_cycles) @(negedge clk);
        start = 1'b0;
      end
    join
    check_edges(samples, rows);
    check_overlap(samples);
    check_windows(samples, rows);
  endtask

  // Run one row for each gain code back to back. The code changes in SHS and again in the row's
  // last cycle; only the code present when the next row begins may move the enables.
  task automatic gain_rows();
    logic [1:0] codes [4];
    logic [1:0] expected;
    int mismatches;
    codes = '{2'b01, 2'b10, 2'b11, 2'b00};
    $display("[%s] gain codes 01 10 11 00, each changed in SHS and set in the last cycle", NAME);
    @(negedge clk);
    gain  = codes[0];
    start = 1'b1;
    @(negedge clk);
    for (int row = 0; row < 4; row++) begin
      expected = enables_of(codes[row]);
      mismatches = 0;
      for (int cycle = 0; cycle < ROW_CYCLES; cycle++) begin
        if ({en_cf2, en_cf1} !== expected || busy !== 1'b1) begin
          mismatches++;
          if (mismatches == 1)
            fail($sformatf("code %b, row cycle %0d: en_cf2 en_cf1 = %b, busy %b, expected %b in a row",
                           codes[row], cycle, {en_cf2, en_cf1}, busy, expected));
        end
        if (cycle == SHS_BEGIN + 2)
          gain = codes[(row + 2) % 4];
        if (cycle == ROW_CYCLES - 1) begin
          if (row < 3) begin
            gain = codes[row + 1];
          end else begin
            gain  = 2'b10;
            start = 1'b0;
          end
        end
        @(negedge clk);
      end
      if (mismatches == 0)
        $display("[%s]   code %b gives en_cf2 en_cf1 = %b through its row: ok", NAME, codes[row], expected);
    end

    // Hold the last setting while idle, whatever the code
    repeat (3) begin
      expect_idle("idle after the gain rows");
      expect_enables(enables_of(codes[3]), "idle after the gain rows");
      @(negedge clk);
    end
  endtask

  task automatic reset_mid_row();
    $display("[%s] asynchronous reset in the middle of SHR", NAME);
    @(negedge clk);
    start = 1'b1;
    repeat (SHR_BEGIN + 4) @(negedge clk);
    if (!(shr && smp && busy))
      fail($sformatf("row did not reach SHR, outputs %b", outputs));

    // Assert reset a quarter period away from any clock edge
    #12.5 rst_n = 1'b0;
    #1 expect_idle("asynchronous reset in SHR");
    expect_enables(RESET_ENABLES, "asynchronous reset in SHR");
    repeat (3) begin
      @(negedge clk);
      expect_idle("reset held with start high");
    end
  endtask

  initial begin
    failures = 0;
    done     = 1'b0;
    rst_n    = 1'b0;
    start    = 1'b0;
    gain     = 2'b00;
    wait (go);
    $display("[%s] row of %0d cycles", NAME, ROW_CYCLES);

    apply_reset();
    run_rows("three rows, start dropped in the third", 3, 2 * ROW_CYCLES + ROW_CYCLES / 2, 1'b0);
    run_rows("one-cycle start pulse", 1, 1, 1'b0);
    run_rows("start held until the last cycle of the first row", 1, ROW_CYCLES, 1'b0);
    run_rows("start held through the second row boundary", 2, ROW_CYCLES + 1, 1'b0);
    gain_rows();
    reset_mid_row();
    run_rows("reset released with start high", 1, ROW_CYCLES / 3, 1'b1);

    $display("[%s] done, %0d failures", NAME, failures);
    done = 1'b1;
  end

endmodule

module tb_kc_sequencer #(
  parameter int LONG_ROW_CYCLES           = 120,
  parameter int LONG_RESET_CYCLES         = 12,
  parameter int LONG_GAP_CYCLES           = 2,
  parameter int LONG_SHR_CYCLES           = 36,
  parameter int LONG_RESET_CONVERT_CYCLES = 16,
  parameter int LONG_SHS_CYCLES           = 40
);

  localparam realtime CLOCK_PERIOD = 50.0;
  localparam int      TIMEOUT_CYCLES = 40000;

  localparam int LONG_SHR_BEGIN = LONG_RESET_CYCLES + LONG_GAP_CYCLES;
  localparam int LONG_SHR_END   = LONG_SHR_BEGIN + LONG_SHR_CYCLES;
  localparam int LONG_SHS_BEGIN = LONG_SHR_END + LONG_RESET_CONVERT_CYCLES;
  localparam int LONG_SHS_END   = LONG_SHS_BEGIN + LONG_SHS_CYCLES;

  logic clk = 1'b0;
  logic default_go = 1'b0;
  logic long_go = 1'b0;
  logic default_done;
  logic long_done;
  int   default_failures;
  int   long_failures;
  int   total;

  logic default_rst_n, default_start;
  logic [1:0] default_gain;
  logic default_rst, default_shr, default_shs, default_smp, default_busy, default_en_cf1, default_en_cf2;
  logic long_rst_n, long_start;
  logic [1:0] long_gain;
  logic long_rst, long_shr, long_shs, long_smp, long_busy, long_en_cf1, long_en_cf2;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Check the defaults against the row table
  kc_sequencer default_sequencer (
    .clk    (clk),
    .rst_n  (default_rst_n),
    .start  (default_start),
    .gain   (default_gain),
    .rst    (default_rst),
    .shr    (default_shr),
    .shs    (default_shs),
    .smp    (default_smp),
    .busy   (default_busy),
    .en_cf1 (default_en_cf1),
    .en_cf2 (default_en_cf2)
  );

  sequencer_check #(
    .NAME                  ("default"),
    .ROW_CYCLES            (100),
    .RESET_END             (10),
    .SHR_BEGIN             (11),
    .SHR_END               (43),
    .SHS_BEGIN             (55),
    .SHS_END               (89),
    .RESET_CONVERT_CYCLES  (12),
    .SIGNAL_CONVERT_CYCLES (11)
  ) default_check (
    .clk      (clk),
    .go       (default_go),
    .done     (default_done),
    .failures (default_failures),
    .rst_n    (default_rst_n),
    .start    (default_start),
    .gain     (default_gain),
    .rst      (default_rst),
    .shr      (default_shr),
    .shs      (default_shs),
    .smp      (default_smp),
    .busy     (default_busy),
    .en_cf1   (default_en_cf1),
    .en_cf2   (default_en_cf2)
  );

  // Check a longer row with longer windows
  kc_sequencer #(
    .ROW_CYCLES           (LONG_ROW_CYCLES),
    .RESET_CYCLES         (LONG_RESET_CYCLES),
    .GAP_CYCLES           (LONG_GAP_CYCLES),
    .SHR_CYCLES           (LONG_SHR_CYCLES),
    .RESET_CONVERT_CYCLES (LONG_RESET_CONVERT_CYCLES),
    .SHS_CYCLES           (LONG_SHS_CYCLES)
  ) long_sequencer (
    .clk    (clk),
    .rst_n  (long_rst_n),
    .start  (long_start),
    .gain   (long_gain),
    .rst    (long_rst),
    .shr    (long_shr),
    .shs    (long_shs),
    .smp    (long_smp),
    .busy   (long_busy),
    .en_cf1 (long_en_cf1),
    .en_cf2 (long_en_cf2)
  );

  sequencer_check #(
    .NAME                  ("long"),
    .ROW_CYCLES            (LONG_ROW_CYCLES),
    .RESET_END             (LONG_RESET_CYCLES),
    .SHR_BEGIN             (LONG_SHR_BEGIN),
    .SHR_END               (LONG_SHR_END),
    .SHS_BEGIN             (LONG_SHS_BEGIN),
    .SHS_END               (LONG_SHS_END),
    .RESET_CONVERT_CYCLES  (LONG_RESET_CONVERT_CYCLES),
    .SIGNAL_CONVERT_CYCLES (LONG_ROW_CYCLES - LONG_SHS_END)
  ) long_check (
    .clk      (clk),
    .go       (long_go),
    .done     (long_done),
    .failures (long_failures),
    .rst_n    (long_rst_n),
    .start    (long_start),
    .gain     (long_gain),
    .rst      (long_rst),
    .shr      (long_shr),
    .shs      (long_shs),
    .smp      (long_smp),
    .busy     (long_busy),
    .en_cf1   (long_en_cf1),
    .en_cf2   (long_en_cf2)
  );

  // Run the two parameter sets one after the other
  initial begin
    default_go = 1'b1;
    wait (default_done);
    long_go = 1'b1;
    wait (long_done);
    total = default_failures + long_failures;
    $display("failures = %0d", total);
    if (total > 0)
      $fatal(1, "sequencer checks failed");
    $finish;
  end

  // Stop a hung run as a failure
  initial begin
    #(TIMEOUT_CYCLES * CLOCK_PERIOD);
    $display("timeout after %0d cycles", TIMEOUT_CYCLES);
    $display("failures = %0d", default_failures + long_failures + 1);
    $fatal(1, "sequencer testbench timed out");
  end

endmodule
