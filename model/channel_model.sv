// Real-number model of the Oloramp ramp generator and columns.
`timescale 1ns / 1ps

module channel_model #(parameter int COLUMNS = 5) (
  input  logic                    run,
  input  logic                    az,
  input  logic                    azo,
  input  logic                    eq,
  input  logic                    strobe,
  input  logic [COLUMNS-1:0][3:0] sel,
  output logic [COLUMNS-1:0]      cmp
);

  localparam real COUNT = 100.0;           // ns
  localparam real LSB = 0.25 / 256.0;      // V at the pixel
  localparam int  FINE_STROBES = 16;       // table of thresholds after the last EQ

  // pixel level of each column, LSB below reset, written by the testbench
  real level_lsb [COLUMNS];

  // PARAMETERS
  // Without +model_parameters the model is ideal. Times are in ns, voltages in V.
  real bus_start [4];
  real bus_slope [4];                      // V a count
  real bus_lag [4];                        // ns
  real c_pixel = 200e-15;
  real c_ramp = 200e-15;
  real c_x = 0.0;
  real c_total;                            // every capacitance on X
  real leakage = 0.0;                      // A leaving X at VREF
  real leakage_conductance = 0.0;          // S, extra leakage per volt of X above VREF
  real comparator_delay = 2.0 * COUNT;
  real threshold_coarse1 = 0.0;            // V at X, first coarse strobe
  real threshold_coarse2_crossed = 0.0;    // second coarse strobe after a crossed first one
  real threshold_coarse2_uncrossed = 0.0;
  real threshold_fine [FINE_STROBES];      // strobe j of the sweep after the last EQ release
  real threshold_settled = 0.0;
  int  fine_strobes = 0;                   // entries of threshold_fine in use
  real noise = 0.0;                        // V rms at X, each decision
  int  seed = 1;
  int unsigned state;                      // noise generator

  initial begin
    string file_name;
    string name;
    real value;
    int file;
    int index;

    for (int bus = 0; bus < 4; bus++) begin
      bus_start[bus] = 0.4 + 0.25 * bus;
      bus_slope[bus] = LSB;
      bus_lag[bus] = 0.0;
    end
    for (int j = 0; j < FINE_STROBES; j++) threshold_fine[j] = 0.0;
    for (int column = 0; column < COLUMNS; column++) level_lsb[column] = 0.0;

    if ($value$plusargs("model_parameters=%s", file_name)) begin
      file = $fopen(file_name, "r");
      if (file == 0) $fatal(1, "model: cannot open %s", file_name);
      while ($fscanf(file, "%s %f\n", name, value) == 2) begin
        if ($sscanf(name, "bus_start%d", index) == 1 && index >= 0 && index < 4)
          bus_start[index] = value;
        else if ($sscanf(name, "bus_slope%d", index) == 1 && index >= 0 && index < 4)
          bus_slope[index] = value;
        else if ($sscanf(name, "bus_lag%d", index) == 1 && index >= 0 && index < 4)
          bus_lag[index] = value;
        else if ($sscanf(name, "threshold_fine%d", index) == 1 && index >= 0
                 && index < FINE_STROBES) begin
          threshold_fine[index] = value;
          if (index + 1 > fine_strobes) fine_strobes = index + 1;
        end else if (name == "c_pixel") c_pixel = value;
        else if (name == "c_ramp") c_ramp = value;
        else if (name == "c_x") c_x = value;
        else if (name == "leakage") leakage = value;
        else if (name == "leakage_conductance") leakage_conductance = value;
        else if (name == "comparator_delay") comparator_delay = value;
        else if (name == "threshold_coarse1") threshold_coarse1 = value;
        else if (name == "threshold_coarse2_crossed") threshold_coarse2_crossed = value;
        else if (name == "threshold_coarse2_uncrossed") threshold_coarse2_uncrossed = value;
        else if (name == "threshold_settled") threshold_settled = value;
        else if (name == "noise") noise = value;
        else if (name == "seed") seed = int'(value);
        else $fatal(1, "model: unknown parameter %s in %s", name, file_name);
      end
      if (!$feof(file)) $fatal(1, "model: unreadable line in %s", file_name);
      $fclose(file);
    end
    c_total = c_pixel + c_ramp + c_x;
    state = 32'(seed) * 32'd2654435761 + 32'd1;
  end

  // RAMP GENERATOR
  // Each bus holds its start while run is low and rises from the rising edge of run, its own
  // lag later.
  realtime run_rise = 0;

  always @(posedge run) run_rise = $realtime;

  // AUTO-ZERO AND EQUALISATION
  // X is VREF when az falls, with the pixel at reset and RAMP0 held on the ramp capacitor.
  real bus0_stored;
  int  strobes_since_eq = 0;

  always @(negedge az) bus0_stored = bus_start[0];
  always @(negedge eq) strobes_since_eq = 0;

  // NOISE
  // Seeded Gaussian draws by Box-Muller on a 32-bit linear congruential generator.
  function automatic real uniform();
    state = state * 32'd1103515245 + 32'd12345;
    return (real'(state >> 1) + 0.5) / 2147483648.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.141592653589793 * uniform());
  endfunction

  // COLUMNS
  int      bus [COLUMNS];                   // selected bus
  int      previous [COLUMNS];              // bus selected before the last switch
  realtime switched [COLUMNS];
  real     droop [COLUMNS];                 // V that leakage has taken from X since az fell
  realtime droop_time;
  real     x_last [COLUMNS];                // X - VREF at the last decision
  int      coarse_strobes;
  logic    first_decision [COLUMNS];

  for (genvar column = 0; column < COLUMNS; column++) begin : gen_column
    initial begin
      bus[column] = 0;
      previous[column] = 0;
      switched[column] = 0;
    end

    always @(sel[column]) begin
      previous[column] = bus[column];
      for (int index = 0; index < 4; index++) if (sel[column][index]) bus[column] = index;
      switched[column] = $realtime;
    end
  end

  // A noiseless column that has crossed in the sweep stays crossed, because X only rises from
  // there and the control block keeps the first crossing, so it is not evaluated again.
  logic swept [COLUMNS];

  always @(posedge run)
    for (int column = 0; column < COLUMNS; column++) swept[column] = 1'b0;

  always @(negedge az) begin
    droop_time = $realtime;
    coarse_strobes = 0;
    for (int column = 0; column < COLUMNS; column++) begin
      droop[column] = 0.0;
      x_last[column] = 0.0;
    end
  end

  always @(posedge strobe) begin
    realtime seen;
    real     threshold;
    real     running;
    real     x;
    real     ramp [4];                      // share of each bus on X, relative to the stored RAMP0
    logic    leaking;
    logic    crossed;

    seen = $realtime - comparator_delay;
    leaking = (leakage != 0.0 || leakage_conductance != 0.0) && seen > droop_time;

    for (int index = 0; index < 4; index++) begin
      running = (run && seen >= run_rise) ? seen - run_rise - bus_lag[index] : 0.0;
      if (running < 0.0) running = 0.0;
      ramp[index] = c_ramp * (bus_start[index] + bus_slope[index] * running / COUNT - bus0_stored)
                    / c_total;
    end

    if (!run) begin
      coarse_strobes++;
      if (coarse_strobes == 1) threshold = threshold_coarse1;
    end else if (strobes_since_eq < fine_strobes)
      threshold = threshold_fine[strobes_since_eq];
    else
      threshold = threshold_settled;

    for (int column = 0; column < COLUMNS; column++) begin
      if (run && swept[column] && noise == 0.0) continue;

      if (leaking)
        droop[column] += (leakage + leakage_conductance * x_last[column]) / c_total
                         * (seen - droop_time) * 1e-9;

      // X - VREF by charge sharing on X, less the droop
      x = ramp[(seen < switched[column]) ? previous[column] : bus[column]]
          - c_pixel * LSB / c_total * level_lsb[column] - droop[column];
      x_last[column] = x;

      if (!run && coarse_strobes == 2)
        threshold = first_decision[column] ? threshold_coarse2_crossed
                                           : threshold_coarse2_uncrossed;
      crossed = (noise > 0.0) ? x > threshold + noise * gaussian() : x > threshold;
      cmp[column] <= crossed;
      if (run && crossed) swept[column] = 1'b1;
      if (!run && coarse_strobes == 1) first_decision[column] = crossed;
    end
    if (leaking) droop_time = seen;
    strobes_since_eq++;
  end

  initial cmp = '0;

endmodule
