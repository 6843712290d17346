// Self-checking bench of the conversion control around the real-number channel model.
`timescale 1ns / 1ps

module mrss_bench #(
  parameter int COLUMNS = 5,
  parameter int HEAD_START = 6       // half counts
);

  localparam real PERIOD = 100.0;
  localparam int LINE_END = 287;
  localparam int LEVEL_COUNT = 2;    // levels are written here, before the pixel steps at 13
  localparam int READ_COUNT = 2;     // codes of a line are read this far into the next one
  localparam int FIRST_COUNT = 22;   // bus chosen by the first coarse decision
  localparam int FINE_COUNT = 30;    // bus of the segment
  localparam int RANDOM_LINES = 10;

  localparam logic [3:0] RAMP1 = 4'b0010;
  localparam logic [3:0] RAMP3 = 4'b1000;

  // DEVICE AND MODEL
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic run, az, azo, eq, strobe, done;
  logic [COLUMNS-1:0]      cmp;
  logic [COLUMNS-1:0]      cmp_model;
  logic [COLUMNS-1:0]      override = '0;        // columns whose comparator is forced
  logic [COLUMNS-1:0]      override_value = '0;
  logic [COLUMNS-1:0][3:0] sel;
  logic [COLUMNS-1:0][9:0] code;

  assign cmp = (cmp_model & ~override) | (override_value & override);

  mrss_control #(.COLUMNS(COLUMNS), .HEAD_START(HEAD_START)) dut (
    .clk, .rst_n, .cmp, .run, .az, .azo, .eq, .strobe, .done, .sel, .code
  );

  channel_model #(.COLUMNS(COLUMNS)) model (
    .run, .az, .azo, .eq, .strobe, .sel, .cmp(cmp_model)
  );

  always #(PERIOD / 2) clk = !clk;

  // LINE COUNT
  // The bench keeps its own count of the line, from the specified timing.
  int count;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) count <= LINE_END;
    else count <= (count == LINE_END) ? 0 : count + 1;

  task automatic at_count(input int target);
    do begin
      @(posedge clk);
      #1;
    end while (count != target);
  endtask

  // RESULTS
  int failures = 0;
  int checks = 0;
  int done_rises = 0;

  always @(posedge done) done_rises++;

  task automatic check(input bit passed, input string message);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
    end
  endtask

  // IDEAL CODE
  // A level L is compared with bus k starting 256 k above RAMP0 and rising one
  // LSB a count from the rising edge of run, which the ideal model's comparator
  // sees two counts late. The strobe at fine count n therefore sees the bus
  // n + lead above its start, with lead the head start less those two counts,
  // and the first strobe that sees the crossing is floor(L - lead) + 1 into the
  // segment. The last strobe is taken with the code, so a crossing there reads
  // the end code like no crossing at all.
  localparam real LEAD = HEAD_START / 2.0 - 2.0;

  function automatic int ideal_code(input real level);
    int segment;
    int fine;
    segment = (level >= 512.0) ? 2 : 0;
    if (level >= 256.0 * (segment + 1)) segment++;
    fine = int'($floor(level - 256.0 * segment - LEAD)) + 1;
    if (fine < 0) fine = 0;
    if (fine > 255) fine = 255;
    return 256 * segment + fine;
  endfunction

  function automatic logic [3:0] bus_of(input int segment);
    return 4'b0001 << segment;
  endfunction

  // LINES
  // A line's codes are checked against the ideal code at READ_COUNT of the
  // next line, and its segment against the buses that it selected.
  typedef enum {NOT_JUDGED, JUDGE_CODE, JUDGE_AGREEMENT} judgement_t;

  judgement_t              pending = NOT_JUDGED;
  string                   pending_name;
  int                      pending_done;
  int                      expected [COLUMNS];
  real                     written [COLUMNS];
  logic [COLUMNS-1:0][3:0] first_bus;
  logic [COLUMNS-1:0][3:0] fine_bus;

  task automatic judge_pending();
    logic [9:0] value;
    int segment;
    if (pending == NOT_JUDGED) return;
    check(done_rises == pending_done + 1, $sformatf("%s: done rose %0d times at the line end",
                                                    pending_name, done_rises - pending_done));
    for (int column = 0; column < COLUMNS; column++) begin
      value = code[column];
      segment = value[9:8];
      if (pending == JUDGE_CODE)
        check(value === 10'(expected[column]),
              $sformatf("%s: column %0d level %.2f LSB reads %0d, expected %0d", pending_name,
                        column, written[column], value, expected[column]));
      check(first_bus[column] === (segment < 2 ? RAMP1 : RAMP3),
            $sformatf("%s: column %0d took segment %0d after selecting %b at the first decision",
                      pending_name, column, segment, first_bus[column]));
      check(fine_bus[column] === bus_of(segment),
            $sformatf("%s: column %0d took segment %0d and swept bus %b", pending_name, column,
                      segment, fine_bus[column]));
    end
    pending = NOT_JUDGED;
  endtask

  // CASES
  real levels [COLUMNS];  // of the next line converted
  real ideal [5] = '{0.3, 254.5, 255.5, 512.3, 767.7};

  task automatic convert(input string name, input judgement_t judgement);
    at_count(LEVEL_COUNT);
    judge_pending();
    for (int column = 0; column < COLUMNS; column++) begin
      model.level_lsb[column] = levels[column];
      written[column] = levels[column];
      expected[column] = ideal_code(levels[column]);
    end
    pending_name = name;
    pending_done = done_rises;
    at_count(FIRST_COUNT);
    first_bus = sel;
    at_count(FINE_COUNT);
    fine_bus = sel;
    pending = judgement;
  endtask

  // A level whose fractional part stays clear of the strobe instants.
  int seed = 20240611;

  function automatic real random_level();
    return real'($urandom(seed) % 1024) + 0.1 + 0.8 * real'($urandom(seed) % 1000) / 1000.0;
  endfunction

  task automatic ideal_levels();
    for (int column = 0; column < COLUMNS; column++) levels[column] = ideal[column % 5];
    convert("ideal levels", JUDGE_CODE);
  endtask

  // Levels 0.3 to 1.4 LSB above the end of a segment, whose coarse decisions
  // are forced to that segment, as a coarse threshold above the fine one would
  // take them. Its sweep ends below them, so they read its end code. Above the
  // top segment no forcing is needed.
  int forced_segment [COLUMNS];

  task automatic never_crossing();
    for (int step = 0; step < 5; step++) begin
      for (int column = 0; column < COLUMNS; column++) begin
        forced_segment[column] = (column + step) % 4;
        levels[column] = 256.0 * (forced_segment[column] + 1) + 0.3 + 0.27 * step;
      end
      fork
        convert($sformatf("never crossing %0d", step), JUDGE_CODE);
        force_segments();
      join
    end
  endtask

  // Both coarse decisions are forced from the first strobe to the count after
  // the second: crossed sends a column to the lower half, and then to the
  // lower segment of that half.
  task automatic force_segments();
    at_count(FIRST_COUNT - 1);
    for (int column = 0; column < COLUMNS; column++) begin
      expected[column] = 256 * forced_segment[column] + 255;
      override_value[column] = forced_segment[column] < 2;
      override[column] = 1'b1;
    end
    at_count(FIRST_COUNT);
    for (int column = 0; column < COLUMNS; column++)
      override_value[column] = forced_segment[column] % 2 == 0;
    at_count(FINE_COUNT - 2);
    override = '0;
  endtask

  task automatic random_lines();
    for (int line = 0; line < RANDOM_LINES; line++) begin
      for (int column = 0; column < COLUMNS; column++) levels[column] = random_level();
      convert($sformatf("random line %0d", line), JUDGE_CODE);
    end
  endtask

  // Reset in the middle of a line: the line is lost, the outputs return to
  // their reset values, and no code or done appears before a whole line.
  task automatic reset_in_line();
    for (int column = 0; column < COLUMNS; column++) levels[column] = random_level();
    convert("line cut by reset", NOT_JUDGED);
    at_count(150);
    #33 rst_n = 1'b0;
    #1;
    check(code === '0 && !done && !strobe && az && azo && !run,
          "outputs not at their reset values inside reset");
    #250 rst_n = 1'b1;
    at_count(READ_COUNT);
    check(code === '0, "a code appeared in the first line after reset");
    check(done_rises == pending_done, "done rose in the line cut by reset");
    random_lines_after_reset();
  endtask

  task automatic random_lines_after_reset();
    for (int line = 0; line < 2; line++) begin
      for (int column = 0; column < COLUMNS; column++) levels[column] = random_level();
      convert($sformatf("line %0d after reset", line), JUDGE_CODE);
    end
  endtask

  // The comparator is forced to change within a picosecond of the falling edge
  // that samples the first coarse decision, in both directions and on both
  // sides of the edge. The codes then follow no level, but the segment must
  // agree with both buses that the column selected.
  task automatic setup_window();
    for (int column = 0; column < COLUMNS; column++) levels[column] = random_level();
    convert("comparator inside the setup window", JUDGE_AGREEMENT);
  endtask

  task automatic force_first_decision();
    at_count(FIRST_COUNT - 1);
    #(PERIOD / 2 - 1.001);
    for (int column = 0; column < COLUMNS; column++) begin
      override_value[column] = column[0];
      override[column] = 1'b1;
    end
    @(negedge clk);
    for (int column = 0; column < COLUMNS; column += 2) override_value[column] = !override_value[column];
    #0.001;
    for (int column = 1; column < COLUMNS; column += 2) override_value[column] = !override_value[column];
    #0.001;
    for (int column = 0; column < COLUMNS; column += 3) override_value[column] = !override_value[column];
    #(PERIOD / 2);
    override = '0;
  endtask

  // ACTIVITY
  // With +activity=FILE the bench writes one line of random levels as a VCD
  // for the flow's power, and checks nothing.
  string activity_file;

  task automatic write_activity();
    for (int column = 0; column < COLUMNS; column++) levels[column] = random_level();
    convert("activity warm-up", NOT_JUDGED);
    at_count(0);
    $dumpfile(activity_file);
    $dumpvars(0, dut);
    for (int column = 0; column < COLUMNS; column++) levels[column] = random_level();
    convert("activity", NOT_JUDGED);
    at_count(0);
    $dumpflush;
    $finish;
  endtask

  // SEQUENCE
  initial begin
    #(PERIOD * 1.3) rst_n = 1'b1;
    if ($value$plusargs("activity=%s", activity_file)) write_activity();

    ideal_levels();
    never_crossing();
    random_lines();
    fork
      setup_window();
      force_first_decision();
    join
    reset_in_line();
    at_count(READ_COUNT);
    judge_pending();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
