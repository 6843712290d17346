// Converts lines of pixel levels on the control block and the channel model.
`timescale 1ns / 1ps

module model_sweep #(parameter int COLUMNS = 64);

  logic                    clk = 1'b0;
  logic                    rst_n = 1'b0;
  logic [COLUMNS-1:0]      cmp;
  logic                    run, az, azo, eq, strobe, done;
  logic [COLUMNS-1:0][3:0] sel;
  logic [COLUMNS-1:0][9:0] code;

  mrss_control #(.COLUMNS(COLUMNS)) control (
    .clk, .rst_n, .cmp, .run, .az, .azo, .eq, .strobe, .done, .sel, .code);

  channel_model #(.COLUMNS(COLUMNS)) channel (
    .run, .az, .azo, .eq, .strobe, .sel, .cmp);

  always #50 clk = !clk;

  // LEVELS IN, CODES OUT
  real levels [$];

  initial begin
    string levels_name;
    string codes_name;
    real value;
    int input_file;
    int output_file;
    int lines;

    if (!$value$plusargs("levels=%s", levels_name)) $fatal(1, "model_sweep: no +levels=FILE");
    if (!$value$plusargs("codes=%s", codes_name)) $fatal(1, "model_sweep: no +codes=FILE");
    input_file = $fopen(levels_name, "r");
    if (input_file == 0) $fatal(1, "model_sweep: cannot open %s", levels_name);
    while ($fscanf(input_file, "%f\n", value) == 1) levels.push_back(value);
    if (!$feof(input_file)) $fatal(1, "model_sweep: unreadable line in %s", levels_name);
    $fclose(input_file);
    if (levels.size() == 0) $fatal(1, "model_sweep: %s holds no levels", levels_name);
    output_file = $fopen(codes_name, "w");
    if (output_file == 0) $fatal(1, "model_sweep: cannot open %s", codes_name);
    lines = (levels.size() + COLUMNS - 1) / COLUMNS;

    // each line's levels are set during its auto-zero, and its codes are read at the start of
    // the next line, when done is high
    load(0);
    #230 rst_n = 1'b1;
    for (int line = 0; line < lines; line++) begin
      @(posedge done);
      #1;
      for (int column = 0; column < COLUMNS; column++)
        if (line * COLUMNS + column < levels.size())
          $fwrite(output_file, "%0d\n", code[column]);
      load(line + 1);
    end
    $fclose(output_file);
    $finish;
  end

  task automatic load(int line);
    for (int column = 0; column < COLUMNS; column++)
      channel.level_lsb[column] = (line * COLUMNS + column < levels.size())
                                  ? levels[line * COLUMNS + column] : 0.0;
  endtask

endmodule
