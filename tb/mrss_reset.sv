// Reset test of the conversion control: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module mrss_reset #(
  parameter int COLUMNS = 5
);

  localparam real PERIOD = 100.0;
  localparam real SAMPLE_PERIOD = 10.0;
  localparam int LINE_COUNTS = 288;
  localparam int OUTPUTS = 6 + 14 * COLUMNS;

  logic clk = 1'b0;
  logic rst_n;
  logic run, az, azo, eq, strobe, done;
  logic [COLUMNS-1:0]      cmp;
  logic [COLUMNS-1:0][3:0] sel;
  logic [COLUMNS-1:0][9:0] code;

  mrss_control #(.COLUMNS(COLUMNS)) dut (
    .clk, .rst_n, .cmp, .run, .az, .azo, .eq, .strobe, .done, .sel, .code
  );

  always #(PERIOD / 2) clk = !clk;

  // MONITOR
  // Every output bit is sampled from the first assertion of reset to the end,
  // and each bit that is ever x or z counts once.
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  bit                 watching = 1'b0;
  int                 samples = 0;

  assign outputs = {run, az, azo, eq, strobe, done, sel, code};

  always #(SAMPLE_PERIOD) begin
    if (watching) begin
      samples++;
      for (int index = 0; index < OUTPUTS; index++)
        if ($isunknown(outputs[index]) && !unknown[index]) begin
          unknown[index] = 1'b1;
          $display("unknown output bit %0d at %0t ns", index, $time);
        end
    end
  end

  // COMPARATOR
  // The comparator is unknown until reset is released, and random afterwards,
  // changing a quarter count after each rising edge.
  int seed = 7;

  initial begin
    cmp = 'x;
    @(posedge rst_n);
    forever begin
      @(posedge clk);
      #(PERIOD / 4) cmp = COLUMNS'($urandom(seed));
    end
  end

  // SEQUENCE
  initial begin
    rst_n = 1'bx;
    #(PERIOD * 0.2) rst_n = 1'b0;
    #1 watching = 1'b1;
    #(PERIOD * 3) rst_n = 1'b1;
    #(PERIOD * LINE_COUNTS * 2.5);

    // again in mid-line while the clock is high
    @(posedge clk);
    #(PERIOD / 5) rst_n = 1'b0;
    #(PERIOD * 2) rst_n = 1'b1;
    #(PERIOD * LINE_COUNTS * 1.5);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
