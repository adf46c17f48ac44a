// Sequencer bench around the channel model

`timescale 1ns / 1ps

module sequencer_bench;

  // Row table
  localparam realtime CLOCK_PERIOD          = 50.0;
  localparam int      ROW_CYCLES            = 100;
  localparam int      RESET_CYCLES          = 10;
  localparam int      GAP_CYCLES            = 1;
  localparam int      SHR_CYCLES            = 32;
  localparam int      RESET_CONVERT_CYCLES  = 12;
  localparam int      SHS_CYCLES            = 34;
  localparam int      SIGNAL_CONVERT_CYCLES = 11;

  // Pixel column and sample reads
  localparam int      STEP_CYCLE        = 57;
  localparam int      RESET_READ_CYCLE  = 55;
  localparam int      SIGNAL_READ_CYCLE = ROW_CYCLES + 11;
  localparam realtime READ_LEAD         = 10.0;
  localparam real     PIXEL_RESET_V     = 2.2;
  localparam real     MODEL_STEP_NS     = 1.0;

  // CDS tolerance, from the specification's limits alone
  // The channel gain rows allow 2 % at every corner (3.92 to 4.08 at gain 4, the same share at
  // 2 and 8). Each held sample carries a pedestal of at most 0.5 mV (the pedestal row), so the
  // difference of two carries at most 1 mV.
  localparam real GAIN_TOLERANCE = 0.02;
  localparam real PEDESTAL_ALLOWANCE_V = 2 * 0.5e-3;

  // Allow 1 mV for the settling left when the signal is sampled. SHS closes 32 cycles (1.6 us)
  // after the pixel step, and the settle rows hold a 1.6 V output step to 1 mV within 1.5 us at
  // every setting. The reset sample settles for 33 cycles from a step of a few mV.
  localparam real SETTLING_ALLOWANCE_V = 1.0e-3;

  // The hold's input range less the 20 mV ripple allows an output swing of 1.6 V
  localparam real OUTPUT_SWING_V = 1.6;

  // Gain codes: 00 and the unused 11 give 4, 01 gives 8, 10 gives 2
  localparam logic [1:0] CODE_4 = 2'b00;
  localparam logic [1:0] CODE_8 = 2'b01;
  localparam logic [1:0] CODE_2 = 2'b10;
  localparam logic [1:0] CODE_UNUSED = 2'b11;

  // Cycles from a row's first edge to a code change inside its SHS
  localparam int CODE_CHANGE_CYCLE = 71;

  // Feedback enables {en_cf2, en_cf1} after reset, for gain 4
  localparam logic [1:0] RESET_ENABLES = 2'b01;

  // Run limits
  localparam int      MAX_ROWS       = 32;
  localparam int      MAX_CYCLES     = 3000;
  localparam realtime EDGE_TOLERANCE = 0.001;

  typedef enum int {
    KNOWN, RESET_STATE, BUSY, STROBE, OVERLAP, EDGE, WINDOW, ENABLE, CDS, KINDS
  } check_kind;

  typedef enum int {
    PHASE_IDLE, PHASE_RST, PHASE_GAP, PHASE_SHR, PHASE_CONVERT_RESET, PHASE_SHS,
    PHASE_CONVERT_SIGNAL, PHASE_INVALID
  } phase_kind;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic [1:0] gain = 2'bxx;
  logic rst, shr, shs, smp, busy, en_cf1, en_cf2;
  real  col = PIXEL_RESET_V;
  real  vdda = 0.0;
  real  out, hold;

  kc_sequencer sequencer (.clk, .rst_n, .start, .gain, .rst, .shr, .shs, .smp, .busy, .en_cf1, .en_cf2);

  kc_channel_model #(.STEP_NS(MODEL_STEP_NS)) channel (.rst, .smp, .en_cf1, .en_cf2, .col, .vdda, .out, .hold);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Counts
  int failures = 0;
  int checks [KINDS];
  int planned_rows = 0;
  int planned_resets = 0;
  int rows_seen = 0;
  int cds_results = 0;

  // Expected row state, from start and rst_n alone
  int   bench_cycle = -1;
  logic expected_busy = 1'b0;
  int   expected_cycle = 0;
  int   row = -1;
  int   rows_started = 0;
  real  planned_steps [$];
  int   planned_gains [$];
  real  row_step [0:MAX_ROWS-1];
  int   row_gain [0:MAX_ROWS-1];
  bit   row_aborted [0:MAX_ROWS-1];
  logic [1:0] expected_enables = RESET_ENABLES;
  int   model_errors_seen = 0;

  // Observed state
  bit        armed = 1'b0;
  logic [4:0] previous = 5'b10000;
  phase_kind phase = PHASE_IDLE;
  int        phase_cycles = 0;
  int        phase_began = 0;
  bit        in_row = 1'b0;
  int        row_cycles = 0;
  int        row_began = 0;
  realtime   last_rise = -1.0e9;
  realtime   reset_asserted = -1.0e9;
  realtime   rst_rise = -1.0e9, rst_fall = -1.0e9;
  realtime   smp_rise = -1.0e9, smp_fall = -1.0e9;

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic string kind_name(input check_kind kind);
    case (kind)
      KNOWN:       return "known outputs";
      RESET_STATE: return "outputs in reset";
      BUSY:      return "busy and idle";
      STROBE:    return "shr and shs inside smp";
      OVERLAP:   return "rst and smp non-overlap";
      EDGE:      return "edges on the clock";
      WINDOW:    return "window lengths and order";
      ENABLE:    return "feedback enables";
      default:   return "CDS results";
    endcase
  endfunction

  function automatic string phase_name(input phase_kind kind);
    case (kind)
      PHASE_IDLE:           return "idle";
      PHASE_RST:            return "rst";
      PHASE_GAP:            return "gap";
      PHASE_SHR:            return "SHR";
      PHASE_CONVERT_RESET:  return "reset conversion";
      PHASE_SHS:            return "SHS";
      PHASE_CONVERT_SIGNAL: return "signal conversion";
      default:              return "no phase";
    endcase
  endfunction

  // Report a failure at the current cycle
  task automatic fail(input string message);
    failures++;
    if (bench_cycle < 0)
      $display("FAIL before the first clock edge: %s", message);
    else if (expected_busy)
      $display("FAIL cycle %0d (row %0d, cycle %0d): %s", bench_cycle, row, expected_cycle, message);
    else
      $display("FAIL cycle %0d (idle): %s", bench_cycle, message);
  endtask

  task automatic count(input check_kind kind);
    checks[kind]++;
  endtask

  // Gain of a code, and the feedback enables that select it
  function automatic int gain_of(input logic [1:0] code);
    case (code)
      CODE_8:  return 8;
      CODE_2:  return 2;
      default: return 4;
    endcase
  endfunction

  function automatic logic [1:0] enables_of(input logic [1:0] code);
    case (code)
      CODE_8:  return 2'b00;
      CODE_2:  return 2'b11;
      default: return 2'b01;
    endcase
  endfunction

  // CDS allowance at one setting
  function automatic real cds_allowance(input int setting, input real step);
    return GAIN_TOLERANCE * setting * step + PEDESTAL_ALLOWANCE_V + SETTLING_ALLOWANCE_V;
  endfunction

  // Compare one row's CDS result with the pixel step
  task automatic check_cds(input int index, input real reset_sample, input real signal_sample);
    real step, result, expected, allowance;
    int setting;
    step = row_step[index];
    setting = row_gain[index];
    result = signal_sample - reset_sample;
    expected = setting * step;
    allowance = cds_allowance(setting, step);
    cds_results++;

    count(CDS);
    if (expected < 0.0 || expected > OUTPUT_SWING_V)
      fail($sformatf("row %0d: a %.3f V step at gain %0d asks for %.4f V, outside the %.1f V swing",
                     index, step, setting, expected, OUTPUT_SWING_V));

    count(CDS);
    if (magnitude(result - expected) > allowance)
      fail($sformatf("row %0d at gain %0d: CDS %.6f V (reset %.6f V, signal %.6f V), expected %.6f V within %.3f mV",
                     index, setting, result, reset_sample, signal_sample, expected, allowance * 1.0e3));
    else
      $display("sequencer_bench: row %0d at gain %0d, step %.3f V, CDS %.6f V, %.3f mV off, within %.3f mV",
               index, setting, step, result, (result - expected) * 1.0e3, allowance * 1.0e3);
  endtask

  // Read a row's two held samples at the end of their conversion windows
  task automatic follow_row(input int index);
    real reset_sample, signal_sample;
    #(RESET_READ_CYCLE * CLOCK_PERIOD - READ_LEAD);
    if (row_aborted[index])
      return;
    reset_sample = hold;
    #((SIGNAL_READ_CYCLE - RESET_READ_CYCLE) * CLOCK_PERIOD);
    if (row_aborted[index])
      return;
    signal_sample = hold;
    check_cds(index, reset_sample, signal_sample);
  endtask

  // Begin a row and its pixel column
  task automatic begin_row();
    expected_busy = 1'b1;
    expected_cycle = 0;
    row = rows_started;
    rows_started++;
    if (row >= MAX_ROWS) begin
      fail("more rows than the bench can follow");
      finish_run();
    end
    if (planned_steps.size() == 0) begin
      fail("a row starts that no scenario planned");
      row_step[row] = 0.0;
      row_gain[row] = gain_of(gain);
    end else begin
      row_step[row] = planned_steps.pop_front();
      row_gain[row] = planned_gains.pop_front();
    end

    // The code present at the row's first edge sets the row's gain
    if (gain_of(gain) != row_gain[row])
      fail($sformatf("the bench drives code %b for a row planned at gain %0d", gain, row_gain[row]));
    expected_enables = enables_of(gain);
    row_aborted[row] = 1'b0;
    col = PIXEL_RESET_V;
    fork
      follow_row(row);
    join_none
  endtask

  // Track the expected row on each rising edge
  always @(posedge clk) begin
    bench_cycle++;
    last_rise = $realtime;
    if (bench_cycle > MAX_CYCLES) begin
      fail($sformatf("run exceeds %0d cycles", MAX_CYCLES));
      finish_run();
    end

    if (rst_n !== 1'b1)
      expected_busy = 1'b0;
    else if (expected_busy && expected_cycle != ROW_CYCLES - 1)
      expected_cycle++;
    else if (start === 1'b1)
      begin_row();
    else
      expected_busy = 1'b0;

    if (expected_busy && expected_cycle == STEP_CYCLE)
      col = PIXEL_RESET_V - row_step[row];
  end

  // Abort the row in progress on reset
  always @(negedge rst_n) begin
    reset_asserted = $realtime;
    if (expected_busy)
      row_aborted[row] = 1'b1;
    expected_busy = 1'b0;
    expected_enables = RESET_ENABLES;
  end

  // Record output edges
  always @(posedge rst) rst_rise = $realtime;
  always @(negedge rst) rst_fall = $realtime;
  always @(posedge smp) smp_rise = $realtime;
  always @(negedge smp) smp_fall = $realtime;

  // Check that outputs move only on rising edges, or at once on reset
  always @(rst, shr, shs, smp, busy, en_cf1, en_cf2) begin
    if (armed) begin
      count(EDGE);
      if ($realtime != last_rise && $realtime != reset_asserted)
        fail($sformatf("outputs changed to rst shr shs smp busy en_cf1 en_cf2 = %b at %.3f ns, away from a rising edge",
                       {rst, shr, shs, smp, busy, en_cf1, en_cf2}, $realtime));
    end
  end

  // Phase order and lengths
  function automatic int phase_cycles_expected(input phase_kind kind);
    case (kind)
      PHASE_RST:            return RESET_CYCLES;
      PHASE_GAP:            return GAP_CYCLES;
      PHASE_SHR:            return SHR_CYCLES;
      PHASE_CONVERT_RESET:  return RESET_CONVERT_CYCLES;
      PHASE_SHS:            return SHS_CYCLES;
      PHASE_CONVERT_SIGNAL: return SIGNAL_CONVERT_CYCLES;
      default:              return 0;
    endcase
  endfunction

  function automatic bit follows(input phase_kind earlier, input phase_kind later);
    case (earlier)
      PHASE_IDLE:           return later == PHASE_RST;
      PHASE_RST:            return later == PHASE_GAP;
      PHASE_GAP:            return later == PHASE_SHR;
      PHASE_SHR:            return later == PHASE_CONVERT_RESET;
      PHASE_CONVERT_RESET:  return later == PHASE_SHS;
      PHASE_SHS:            return later == PHASE_CONVERT_SIGNAL;
      PHASE_CONVERT_SIGNAL: return later == PHASE_RST || later == PHASE_IDLE;
      default:              return 1'b1;
    endcase
  endfunction

  function automatic phase_kind classify();
    if (!busy)
      return PHASE_IDLE;
    case ({rst, shr, shs})
      3'b100: return PHASE_RST;
      3'b010: return PHASE_SHR;
      3'b001: return PHASE_SHS;
      3'b000:
        case (phase)
          PHASE_RST, PHASE_GAP:                  return PHASE_GAP;
          PHASE_SHR, PHASE_CONVERT_RESET:        return PHASE_CONVERT_RESET;
          PHASE_SHS, PHASE_CONVERT_SIGNAL:       return PHASE_CONVERT_SIGNAL;
          default:                               return PHASE_INVALID;
        endcase
      default: return PHASE_INVALID;
    endcase
  endfunction

  // Close the phase that just ended
  task automatic close_phase(input phase_kind next);
    int length;
    length = phase_cycles_expected(phase);
    if (length > 0) begin
      count(WINDOW);
      if (phase_cycles != length)
        fail($sformatf("%s from cycle %0d lasted %0d cycles, expected %0d",
                       phase_name(phase), phase_began, phase_cycles, length));
    end

    count(WINDOW);
    if (next == PHASE_INVALID)
      fail($sformatf("rst shr shs smp busy = %b after %s fits no phase",
                     {rst, shr, shs, smp, busy}, phase_name(phase)));
    else if (!follows(phase, next))
      fail($sformatf("%s follows %s", phase_name(next), phase_name(phase)));

    if (phase == PHASE_CONVERT_SIGNAL && in_row) begin
      count(WINDOW);
      rows_seen++;
      if (row_cycles != ROW_CYCLES)
        fail($sformatf("row from cycle %0d lasted %0d cycles, expected %0d",
                       row_began, row_cycles, ROW_CYCLES));
    end
  endtask

  task automatic track_phase();
    phase_kind observed;
    observed = classify();
    if (observed == phase) begin
      phase_cycles++;
    end else begin
      close_phase(observed);
      phase = observed;
      phase_cycles = 1;
      phase_began = bench_cycle;
      if (observed == PHASE_RST) begin
        in_row = 1'b1;
        row_cycles = 0;
        row_began = bench_cycle;
      end
      if (observed == PHASE_IDLE)
        in_row = 1'b0;
    end
    if (in_row)
      row_cycles++;
  endtask

  task automatic discard_phase();
    phase = PHASE_IDLE;
    phase_cycles = 0;
    in_row = 1'b0;
  endtask

  // Check the outputs in the middle of every cycle
  task automatic monitor();
    logic [4:0] outputs;
    realtime separation;
    outputs = {rst, shr, shs, smp, busy};

    // Check for unknown outputs
    count(KNOWN);
    if ($isunknown(outputs) || $isunknown(en_cf1) || $isunknown(en_cf2)) begin
      fail($sformatf("unknown output, rst shr shs smp busy en_cf1 en_cf2 = %b", {outputs, en_cf1, en_cf2}));
      discard_phase();
      return;
    end

    // Check the feedback enables against the code of the row, and the model's own flag
    count(ENABLE);
    if ({en_cf2, en_cf1} !== expected_enables)
      fail($sformatf("en_cf2 en_cf1 = %b, expected %b", {en_cf2, en_cf1}, expected_enables));
    count(ENABLE);
    if (channel.setting_errors != model_errors_seen) begin
      fail($sformatf("the model flagged %0d feedback enable changes outside RST",
                     channel.setting_errors - model_errors_seen));
      model_errors_seen = channel.setting_errors;
    end

    // Check rst alone high in reset
    if (rst_n !== 1'b1) begin
      count(RESET_STATE);
      if (outputs != 5'b10000)
        fail($sformatf("rst shr shs smp busy = %b in reset, expected rst alone", outputs));
      discard_phase();
      previous = outputs;
      return;
    end

    // Check busy against the rows started, and rst alone high while no row runs
    count(BUSY);
    if (busy !== expected_busy)
      fail($sformatf("busy is %b, expected %b", busy, expected_busy));
    count(BUSY);
    if (!busy && (!rst || shr || shs || smp))
      fail($sformatf("rst shr shs smp = %b while busy is low, expected rst alone", outputs[4:1]));

    // Check shr and shs inside smp
    count(STROBE);
    if (shr && shs)
      fail("shr and shs both high");
    count(STROBE);
    if (smp !== (shr | shs))
      fail($sformatf("smp is %b with shr %b and shs %b", smp, shr, shs));

    // Check rst and smp apart by a whole cycle
    count(OVERLAP);
    if (rst && smp)
      fail("rst and smp both high");
    if (smp && !previous[1]) begin
      count(OVERLAP);
      separation = smp_rise - rst_fall;
      if (separation < CLOCK_PERIOD - EDGE_TOLERANCE)
        fail($sformatf("smp rose %.1f ns after rst fell, less than a clock cycle", separation));
    end
    if (rst && !previous[4]) begin
      count(OVERLAP);
      separation = rst_rise - smp_fall;
      if (separation < CLOCK_PERIOD - EDGE_TOLERANCE)
        fail($sformatf("rst rose %.1f ns after smp fell, less than a clock cycle", separation));
    end

    // Follow the phases
    track_phase();
    previous = outputs;
  endtask

  always @(negedge clk) begin
    if (armed)
      monitor();
  end

  // Scenario steps, each on a falling edge
  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  // Run one row whose code moves to another setting in SHS, and set the next row's code in its
  // last cycle
  task automatic run_coded_row(input logic [1:0] inside_shs, input logic [1:0] next_row);
    wait_cycles(CODE_CHANGE_CYCLE);
    gain = inside_shs;
    wait_cycles(ROW_CYCLES - CODE_CHANGE_CYCLE);
    gain = next_row;
  endtask

  task automatic plan_row(input real step, input bit completes, input int setting = 4);
    planned_steps.push_back(step);
    planned_gains.push_back(setting);
    if (completes)
      planned_rows++;
  endtask

  task automatic assert_reset(input string when);
    planned_resets++;
    rst_n = 1'b0;
    armed = 1'b1;
    #1;
    count(RESET_STATE);
    if ({rst, shr, shs, smp, busy, en_cf2, en_cf1} !== {5'b10000, RESET_ENABLES})
      fail($sformatf("rst shr shs smp busy en_cf2 en_cf1 = %b just after reset %s, expected %b",
                     {rst, shr, shs, smp, busy, en_cf2, en_cf1}, when, {5'b10000, RESET_ENABLES}));
  endtask

  // Print the counts and the verdict
  function automatic int least_checks(input check_kind kind);
    case (kind)
      KNOWN, BUSY, STROBE, OVERLAP: return planned_rows * ROW_CYCLES;
      ENABLE:                       return 2 * planned_rows * ROW_CYCLES;
      RESET_STATE:                  return planned_resets;
      EDGE:                         return planned_rows * 6;
      WINDOW:                       return planned_rows * 13;
      default:                      return planned_rows * 2;
    endcase
  endfunction

  task automatic finish_run();
    int total;
    total = 0;
    if (rows_seen != planned_rows)
      fail($sformatf("%0d rows seen, %0d planned", rows_seen, planned_rows));
    if (cds_results != planned_rows)
      fail($sformatf("%0d CDS results read, %0d planned", cds_results, planned_rows));
    if (channel.setting_errors != model_errors_seen)
      fail($sformatf("the model flagged %0d feedback enable changes outside RST after the last check",
                     channel.setting_errors - model_errors_seen));
    for (int kind = 0; kind < KINDS; kind++) begin
      total += checks[kind];
      $display("sequencer_bench: %6d checks of %s", checks[kind], kind_name(check_kind'(kind)));
      if (checks[kind] < least_checks(check_kind'(kind)))
        fail($sformatf("only %0d checks of %s, expected at least %0d",
                       checks[kind], kind_name(check_kind'(kind)), least_checks(check_kind'(kind))));
    end
    $display("sequencer_bench: %0d rows seen of %0d planned, %0d CDS results, %0d cycles",
             rows_seen, planned_rows, cds_results, bench_cycle + 1);
    $display("checks = %0d", total);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // Raise start for one cycle
  task automatic pulse_start();
    start = 1'b1;
    wait_cycles(1);
    start = 1'b0;
  endtask

  initial begin
    // Wait 100 ps, so that the model has read its parameter file at time 0. The quiet supply
    // of gain 4 serves every setting, since a steady supply offset cancels in CDS.
    #0.1 vdda = channel.vdda_quiet_v[1];
    for (int setting = 2; setting <= 8; setting *= 2)
      $display("sequencer_bench: CDS allowance at gain %0d is %.3f mV at no step and %.3f mV at full scale",
               setting, cds_allowance(setting, 0.0) * 1.0e3,
               cds_allowance(setting, OUTPUT_SWING_V / setting) * 1.0e3);

    // Power up in reset, start and the gain code still unknown
    $display("sequencer_bench: power-up in reset");
    #1 assert_reset("at power-up");
    wait_cycles(4);
    start = 1'b0;
    gain = CODE_4;
    wait_cycles(4);

    // Release reset between edges
    #(CLOCK_PERIOD / 4) rst_n = 1'b1;
    wait_cycles(6);

    // Run one row from a one-cycle start pulse
    $display("sequencer_bench: one row from a one-cycle start pulse");
    plan_row(0.4, 1'b1);
    pulse_start();
    wait_cycles(ROW_CYCLES + 20);

    // Drop start mid-row, then pulse it at cycle 70, which the row must ignore
    $display("sequencer_bench: start dropped at cycle 50 and pulsed at cycle 70");
    plan_row(0.1, 1'b1);
    start = 1'b1;
    wait_cycles(51);
    start = 1'b0;
    wait_cycles(20);
    pulse_start();
    wait_cycles(ROW_CYCLES - 71 + 20);

    // Run five rows back to back, dropping start in the fifth
    $display("sequencer_bench: five rows back to back, steps 0 to 0.4 V, start dropped at cycle 40 of the last");
    for (int index = 0; index < 5; index++)
      plan_row(0.1 * index, 1'b1);
    start = 1'b1;
    wait_cycles(4 * ROW_CYCLES + 41);
    start = 1'b0;
    wait_cycles(ROW_CYCLES - 41 + 20);

    // Start the next row from the last cycle only
    $display("sequencer_bench: start raised in the last cycle of a row");
    plan_row(0.3, 1'b1);
    plan_row(0.2, 1'b1);
    pulse_start();
    wait_cycles(ROW_CYCLES - 1);
    pulse_start();
    wait_cycles(ROW_CYCLES + 20);

    // Run each code back to back. The code moves to another setting in SHS, and the next
    // row's code is set in the last cycle, so each row must keep the code of its first edge.
    $display("sequencer_bench: codes 01, 10, 11, 00 and 01, changed in SHS and set in each last cycle");
    plan_row(0.2, 1'b1, 8);
    plan_row(0.8, 1'b1, 2);
    plan_row(0.35, 1'b1, 4);
    plan_row(0.15, 1'b1, 4);
    plan_row(0.1, 1'b1, 8);
    gain = CODE_8;
    start = 1'b1;
    run_coded_row(CODE_2, CODE_2);
    run_coded_row(CODE_8, CODE_UNUSED);
    run_coded_row(CODE_2, CODE_4);
    run_coded_row(CODE_8, CODE_8);
    wait_cycles(CODE_CHANGE_CYCLE);
    gain = CODE_2;
    start = 1'b0;
    wait_cycles(ROW_CYCLES - CODE_CHANGE_CYCLE);

    // Move the code while no row runs, which the enables must ignore
    $display("sequencer_bench: code moved while idle");
    gain = CODE_4;
    wait_cycles(20);
    gain = CODE_8;
    wait_cycles(20);
    gain = CODE_4;

    // Assert reset in SHS, hold it with start high, release it between edges
    $display("sequencer_bench: reset asserted at cycle 70 and released with start high");
    plan_row(0.3, 1'b0);
    plan_row(0.2, 1'b1);
    pulse_start();
    wait_cycles(59);
    start = 1'b1;
    wait_cycles(11);
    #(CLOCK_PERIOD / 4) assert_reset("in SHS");
    wait_cycles(4);
    #(CLOCK_PERIOD / 4) rst_n = 1'b1;
    wait_cycles(31);
    start = 1'b0;
    wait_cycles(ROW_CYCLES - 30 + 20);

    finish_run();
  end

endmodule
