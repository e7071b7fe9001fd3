// Decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

  localparam real PERIOD = 2000.0;
  localparam real DOUT_DELAY = 150.0;
  localparam int WIDTH = 25;

  logic                    clk = 1'b0;
  logic                    rst_n = 1'b1;
  logic                    bit_in = 1'b0;
  logic signed [WIDTH-1:0] data_out;
  logic                    data_valid;

  string       stimulus_path;
  string       words_path;
  int          stimulus;
  int          words;
  int          streams;
  int          run_count;
  int          length;
  int          value;
  int          bits;
  int          stream;
  int          active_stream = 0;
  bit          checking = 1'b0;
  int unsigned samples = 0;
  int unsigned unknown_bits = 0;
  int unsigned word_count = 0;

  decimator dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .bit_in    (bit_in),
    .data_out  (data_out),
    .data_valid(data_valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Count output bits that are X or Z
  // The reduction XOR is X whenever any bit is, so the bits are only counted then. This keeps
  // the long full-scale streams cheap.
  task automatic sample_outputs();
    logic [WIDTH:0] outputs;
    outputs = {data_out, data_valid};
    samples++;
    if ((^outputs) !== 1'b0 && (^outputs) !== 1'b1)
      for (int index = 0; index <= WIDTH; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_bits++;
  endtask

  // Sample every output once a clock, half a period after the edge
  always @(negedge clk)
    if (checking) begin
      sample_outputs();
      if (data_valid === 1'b1) begin
        $fdisplay(words, "%0d %b", active_stream, data_out);
        word_count++;
      end
    end

  // Assert reset between clock edges, then release it for the synchroniser
  task automatic reset_decimator();
    #(0.7 * PERIOD) rst_n = 1'b0;
    checking = 1'b1;

    // Outputs must clear before any clock edge, since assertion is asynchronous
    #10 sample_outputs();

    repeat (3) @(posedge clk);
    #(0.3 * PERIOD) rst_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("words=%s", words_path)) $fatal(1, "no +words=FILE");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "cannot read %s", stimulus_path);
    words = $fopen(words_path, "w");
    if (words == 0) $fatal(1, "cannot write %s", words_path);
    if ($fscanf(stimulus, "%d", streams) != 1) $fatal(1, "no stream count in %s", stimulus_path);

    // Run each stream from its own reset
    for (stream = 0; stream < streams; stream++) begin
      if ($fscanf(stimulus, "%d", run_count) != 1) $fatal(1, "no run count for stream %0d", stream);
      reset_decimator();
      active_stream = stream;

      // Drive each run of equal bits as DOUT does, 150 ns after the latch clock
      bits = 0;
      for (int run = 0; run < run_count; run++) begin
        if ($fscanf(stimulus, "%d %d", value, length) != 2) $fatal(1, "stream %0d ends at run %0d", stream, run);
        if ((value != 0 && value != 1) || length < 1) $fatal(1, "stream %0d has a bad run %0d", stream, run);
        #(DOUT_DELAY) bit_in = value[0];
        repeat (length) @(posedge clk);
        bits += length;
      end
      $display("stream %0d: %0d bits in %0d runs", stream, bits, run_count);
    end

    // Let the last word be sampled
    @(negedge clk);
    #1;
    $fclose(words);
    $display("words = %0d", word_count);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
