// Column row sequencer

`timescale 1ns / 1ps

module kc_sequencer #(
  parameter int ROW_CYCLES           = 100,
  parameter int RESET_CYCLES         = 10,
  parameter int GAP_CYCLES           = 1,
  parameter int SHR_CYCLES           = 32,
  parameter int RESET_CONVERT_CYCLES = 12,
  parameter int SHS_CYCLES           = 34
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [1:0] gain,
  output logic       rst,
  output logic       shr,
  output logic       shs,
  output logic       smp,
  output logic       busy,
  output logic       en_cf1,
  output logic       en_cf2
);

  // Derive the phase boundaries
  localparam int SHR_BEGIN = RESET_CYCLES + GAP_CYCLES;
  localparam int SHR_END   = SHR_BEGIN + SHR_CYCLES;
  localparam int SHS_BEGIN = SHR_END + RESET_CONVERT_CYCLES;
  localparam int SHS_END   = SHS_BEGIN + SHS_CYCLES;
  localparam int SIGNAL_CONVERT_CYCLES = ROW_CYCLES - SHS_END;
  localparam int COUNT_BITS = (ROW_CYCLES > 2) ? $clog2(ROW_CYCLES) : 1;
  localparam logic [COUNT_BITS-1:0] LAST_CYCLE = COUNT_BITS'(ROW_CYCLES - 1);

  // Check the parameters
  // Keep each message a single string, because Icarus rejects elaboration
  // tasks with more arguments. Icarus 12 and older skip these checks.
  if (RESET_CYCLES < 1) begin : check_reset
    $error("kc_sequencer: RESET_CYCLES must be at least 1");
  end
  if (GAP_CYCLES < 1) begin : check_gap
    $error("kc_sequencer: GAP_CYCLES must be at least 1");
  end
  if (SHR_CYCLES < 1) begin : check_shr
    $error("kc_sequencer: SHR_CYCLES must be at least 1");
  end
  if (RESET_CONVERT_CYCLES < 1) begin : check_reset_convert
    $error("kc_sequencer: RESET_CONVERT_CYCLES must be at least 1");
  end
  if (SHS_CYCLES < 1) begin : check_shs
    $error("kc_sequencer: SHS_CYCLES must be at least 1");
  end
  if (SIGNAL_CONVERT_CYCLES < 1) begin : check_row
    $error("kc_sequencer: phases do not fit in ROW_CYCLES with a signal-conversion window of at least 1");
  end

  logic [COUNT_BITS-1:0] cycle;
  logic [COUNT_BITS-1:0] next_cycle;
  logic                  next_busy;
  logic                  next_shr;
  logic                  next_shs;
  logic                  row_begins;
  logic [1:0]            code;

  // Advance the cycle counter
  always_comb begin
    if (busy && cycle != LAST_CYCLE) begin
      next_busy  = 1'b1;
      next_cycle = cycle + 1'b1;
    end else begin
      next_busy  = start;
      next_cycle = '0;
    end
  end

  // A row begins where start is sampled and found high
  assign row_begins = next_busy && next_cycle == '0;

  // Decode the next cycle
  assign next_shr = next_busy && next_cycle >= SHR_BEGIN && next_cycle < SHR_END;
  assign next_shs = next_busy && next_cycle >= SHS_BEGIN && next_cycle < SHS_END;

  // Register every output
  // RST stays high while no row runs, so the summing node is parked at the output and never floats.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      busy  <= 1'b0;
      rst   <= 1'b1;
      shr   <= 1'b0;
      shs   <= 1'b0;
      smp   <= 1'b0;
    end else begin
      cycle <= next_cycle;
      busy  <= next_busy;
      rst   <= !next_busy || next_cycle < RESET_CYCLES;
      shr   <= next_shr;
      shs   <= next_shs;
      smp   <= next_shr || next_shs;
    end
  end

  // Take the gain code with start, and switch the feedback units at cycle 0, inside RST
  // Code 00 and the unused 11 give 4 (Cf0 and Cf1), 01 gives 8 (Cf0), 10 gives 2 (every unit).
  always_comb begin
    case (gain)
      2'b01:   code = 2'b00;
      2'b10:   code = 2'b11;
      default: code = 2'b01;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_cf1 <= 1'b1;
      en_cf2 <= 1'b0;
    end else if (row_begins) begin
      en_cf1 <= code[0];
      en_cf2 <= code[1];
    end
  end

endmodule
