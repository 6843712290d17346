// Conversion control for the multiple-ramp single-slope channel.
module mrss_control #(
  parameter int COLUMNS = 5,
  parameter int HEAD_START = 6  // ramp start ahead of the window, half counts
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic [COLUMNS-1:0]      cmp,
  output logic                    run,
  output logic                    az,
  output logic                    azo,
  output logic                    eq,
  output logic                    strobe,
  output logic                    done,
  output logic [COLUMNS-1:0][3:0] sel,
  output logic [COLUMNS-1:0][9:0] code
);

  // LINE TIMING
  localparam logic [8:0] LINE_END = 9'd287;
  localparam logic [8:0] AUTO_EQ_END = 9'd4;    // EQ opens half a count later
  localparam logic [8:0] AZ_END = 9'd8;
  localparam logic [8:0] AZO_END = 9'd12;
  localparam logic [8:0] RAMP2_EQ_END = 9'd16;  // EQ opens half a count later
  localparam logic [8:0] FIRST_STROBE = 9'd21;
  localparam logic [8:0] SECOND_STROBE = 9'd27;
  localparam logic [8:0] WINDOW_START = 9'd32;
  localparam logic [8:0] RUN_START = 9'(WINDOW_START - (HEAD_START + 1) / 2);

  localparam logic [3:0] RAMP0 = 4'b0001;
  localparam logic [3:0] RAMP1 = 4'b0010;
  localparam logic [3:0] RAMP2 = 4'b0100;
  localparam logic [3:0] RAMP3 = 4'b1000;

  // SHARED COUNT
  // The one counter holds the Gray code of the position in the fine window,
  // which runs 256 to 287 over counts 0 to 31 and 0 to 255 over counts 32 to
  // 287. Its low eight bits are then the Gray-coded fine count of every column.
  localparam logic [8:0] LAST_POSITION = 9'd287;

  function automatic logic [8:0] to_gray(input logic [8:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [8:0] from_gray(input logic [8:0] gray);
    logic [8:0] value;
    value[8] = gray[8];
    for (int index = 7; index >= 0; index--) value[index] = value[index + 1] ^ gray[index];
    return value;
  endfunction

  logic [8:0] position_gray;
  logic [8:0] position;
  logic [8:0] count;
  logic [8:0] next_count;
  logic [7:0] fine_gray;  // to every column
  logic       line_seen;  // a full line has started since reset

  assign position = from_gray(position_gray);
  assign count = position[8] ? 9'(position[4:0]) : position + WINDOW_START;
  assign next_count = (count == LINE_END) ? 9'd0 : count + 9'd1;
  assign fine_gray = position_gray[7:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      position_gray <= to_gray(9'(LINE_END - WINDOW_START));
      line_seen <= 1'b0;
    end else begin
      position_gray <= to_gray((position == LAST_POSITION) ? 9'd0 : position + 9'd1);
      if (next_count == 9'd0) line_seen <= 1'b1;
    end

  // PHASE OUTPUTS
  logic run_rise;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      az <= 1'b1;
      azo <= 1'b1;
      run_rise <= 1'b0;
      done <= 1'b0;
    end else begin
      az <= next_count < AZ_END;
      azo <= next_count < AZO_END;
      run_rise <= next_count >= RUN_START;
      done <= next_count == 9'd0 && line_seen;
    end

  // An odd head start moves the rising edge of run to the middle of a count.
  // The negedge copy is ANDed in, and the two never change together.
  generate
    if (HEAD_START % 2 == 1) begin : gen_half_start
      logic run_half;

      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) run_half <= 1'b0;
        else run_half <= count >= RUN_START;

      assign run = run_rise & run_half;
    end else begin : gen_whole_start
      assign run = run_rise;
    end
  endgenerate

  // STROBE
  // The enable changes on the falling edge while clk is low, so the gated
  // strobe follows clk for the first half of the count and cannot glitch.
  logic strobe_enable;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) strobe_enable <= 1'b0;
    else strobe_enable <= next_count == FIRST_STROBE || next_count == SECOND_STROBE
                          || next_count >= WINDOW_START;

  assign strobe = clk & strobe_enable;

  // EQUALISATION
  // EQ opens and closes on both edges: at 0 to 4.5 (auto-zero), 12.5 to 16.5
  // (switch to RAMP2) and for the half count after each coarse decision. Two
  // registers, one for each edge, give it as their exclusive or, and only one
  // of them changes at any edge.
  logic eq_rise;
  logic eq_fall;
  logic eq_first_half;   // wanted during the first half of next_count
  logic eq_second_half;  // wanted during the second half of count

  assign eq_first_half = next_count <= AUTO_EQ_END
                         || (next_count > AZO_END && next_count <= RAMP2_EQ_END);
  assign eq_second_half = count < AUTO_EQ_END || (count >= AZO_END && count < RAMP2_EQ_END)
                          || count == FIRST_STROBE || count == SECOND_STROBE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) eq_rise <= 1'b1;
    else eq_rise <= eq_first_half ^ eq_fall;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) eq_fall <= 1'b0;
    else eq_fall <= eq_second_half ^ eq_rise;

  assign eq = eq_rise ^ eq_fall;

  // SELECT STAGE
  // The mux switches at the falling edge that samples each coarse decision,
  // so that the preamp has whole counts to settle after the equalisation.
  typedef enum logic [1:0] {AUTO_ZERO, SETTLE, COARSE, FINE} stage_t;

  stage_t stage;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) stage <= AUTO_ZERO;
    else
      case (count)
        9'd0: stage <= AUTO_ZERO;
        AZO_END: stage <= SETTLE;
        FIRST_STROBE: stage <= COARSE;
        SECOND_STROBE: stage <= FINE;
        default: ;
      endcase

  // SHARED CLOCK GATES
  // Each gated clock is high for the first half of the counts that it
  // enables, so registers on its falling edge sample half a count after the
  // strobe, as the mux does.
  logic window;
  logic window_opening;  // last count before the window
  logic line_end;
  logic coarse_clock;  // counts 21 and 27
  logic window_clock;  // counts 32 to 287
  logic code_clock;    // first count of a line that follows a whole line

  assign window = count >= WINDOW_START;
  assign window_opening = next_count == WINDOW_START;
  assign line_end = count == LINE_END;

  mrss_clock_gate coarse_gate (
    .clk,
    .enable(next_count == FIRST_STROBE || next_count == SECOND_STROBE),
    .gated_clock(coarse_clock)
  );

  mrss_clock_gate window_gate (
    .clk,
    .enable(next_count >= WINDOW_START),
    .gated_clock(window_clock)
  );

  mrss_clock_gate code_gate (
    .clk,
    .enable(line_end && line_seen),
    .gated_clock(code_clock)
  );

  // COLUMNS
  for (genvar column = 0; column < COLUMNS; column++) begin : gen_column
    logic       decision;  // last coarse comparison crossed
    logic       upper;     // first coarse comparison not crossed
    logic       sample;    // last fine comparison crossed
    logic       found;
    logic [7:0] crossing;  // Gray count of the first crossing
    logic [8:0] crossing_binary;
    logic       capture_clock;

    // Only the decision register reads the comparator at a coarse strobe.
    // The select and the segment are both decoded from it, so a comparator
    // that moves inside the capture window cannot give them different answers.
    always_ff @(negedge coarse_clock or negedge rst_n)
      if (!rst_n) begin
        decision <= 1'b0;
        upper <= 1'b0;
      end else begin
        decision <= cmp[column];
        upper <= !decision;
      end

    always_comb
      case (stage)
        AUTO_ZERO: sel[column] = RAMP0;
        SETTLE: sel[column] = RAMP2;
        COARSE: sel[column] = decision ? RAMP1 : RAMP3;
        default: sel[column] = RAMP0 << {upper, !decision};
      endcase

    always_ff @(negedge window_clock or negedge rst_n)
      if (!rst_n) sample <= 1'b0;
      else sample <= cmp[column];

    // The crossing is loaded at the first fine strobe that saw it, while the
    // count still holds that strobe's value. The last strobe is left out, since
    // it reads the end code either way, so that this gate never fires at the
    // edge that loads the code. The same gate clears found before the window.
    mrss_clock_gate capture_gate (
      .clk,
      .enable((window && !line_end && sample && !found) || window_opening),
      .gated_clock(capture_clock)
    );

    always_ff @(posedge capture_clock or negedge rst_n)
      if (!rst_n) begin
        found <= 1'b0;
        crossing <= 8'd0;
      end else begin
        found <= !window_opening;
        crossing <= fine_gray;
      end

    assign crossing_binary = from_gray({1'b0, crossing});

    always_ff @(posedge code_clock or negedge rst_n)
      if (!rst_n) code[column] <= 10'd0;
      else code[column] <= {upper, !decision, found ? crossing_binary[7:0] : 8'd255};
  end

endmodule

// CLOCK GATE
// Synthesis takes the flow's integrated clock gate, which the platform maps
// to its own cell, and simulation a latch that is open while clk is low.
module mrss_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clock
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated_clock));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated_clock = clk & enable_latched;
`endif

endmodule
