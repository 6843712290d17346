// Conversion control for the multiple-ramp single-slope channel.
module mrss_control #(
  parameter int COLUMNS = 5,
  parameter int HEAD_START = 4  // ramp start ahead of the window, half counts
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

  logic [8:0] count;
  logic [8:0] next_count;
  logic       line_seen;  // a full line has started since reset

  assign next_count = (count == LINE_END) ? 9'd0 : count + 9'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= LINE_END;
      line_seen <= 1'b0;
    end else begin
      count <= next_count;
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

  // COMPARATOR SAMPLES
  // Each column is sampled in the middle of the count, half a count after its
  // strobe, and used on the rising edge that ends that same count.
  logic [COLUMNS-1:0] sample;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sample <= '0;
    else sample <= cmp;

  // COLUMNS
  logic window;
  logic [7:0] window_count;

  assign window = count >= WINDOW_START;
  assign window_count = 8'(count - WINDOW_START);

  for (genvar column = 0; column < COLUMNS; column++) begin : gen_column
    logic [1:0] segment;
    logic [7:0] fine;
    logic       found;

    // The mux switches at the falling edge that samples each coarse decision,
    // so that the preamp has whole counts to settle after the equalisation.
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) begin
        segment <= 2'd0;
        sel[column] <= RAMP0;
      end else begin
        case (count)
          9'd0: sel[column] <= RAMP0;
          AZO_END: sel[column] <= RAMP2;
          FIRST_STROBE: begin
            segment[1] <= !cmp[column];
            sel[column] <= cmp[column] ? RAMP1 : RAMP3;
          end
          SECOND_STROBE: begin
            segment[0] <= !cmp[column];
            sel[column] <= RAMP0 << {segment[1], !cmp[column]};
          end
          default: ;
        endcase
      end

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        fine <= 8'd0;
        found <= 1'b0;
        code[column] <= 10'd0;
      end else begin
        if (count == WINDOW_START - 9'd1) found <= 1'b0;

        // The count has not yet moved on, so a crossing stores the count of
        // the strobe that saw it rather than the next one.
        if (window && sample[column] && !found) begin
          found <= 1'b1;
          fine <= window_count;
        end

        if (count == LINE_END && line_seen)
          code[column] <= {segment, found ? fine : 8'd255};
      end
  end

endmodule
