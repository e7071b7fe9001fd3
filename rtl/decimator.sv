// Sinc3 decimator by 250

module decimator #(
  parameter int RATIO = 250,
  parameter int WIDTH = 25
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    bit_in,
  output logic signed [WIDTH-1:0] data_out,
  output logic                    data_valid
);

  localparam int COUNT_WIDTH = $clog2(RATIO);

  // The first three words are dropped, because the comb delays still hold the zeros of reset.
  localparam int FILL_WORDS = 3;

  logic [1:0]             reset_sync;
  logic                   reset_n;
  logic [COUNT_WIDTH-1:0] count;
  logic                   strobe;
  logic [1:0]             fill;
  logic signed [WIDTH-1:0] sample;
  logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;

  // Assert reset at once, release it on the second clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Map bit 1 to +1 and bit 0 to -1
  assign sample = bit_in ? WIDTH'(1) : -WIDTH'(1);

  // Integrators at the modulator clock
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + sample;
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end

  // Decimation count
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)    count <= '0;
    else if (strobe) count <= '0;
    else             count <= count + 1'b1;

  assign strobe = count == COUNT_WIDTH'(RATIO - 1);

  // Combs at the output rate
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      delay1   <= '0;
      delay2   <= '0;
      delay3   <= '0;
      data_out <= '0;
    end else if (strobe) begin
      delay1   <= integrator3;
      delay2   <= comb1;
      delay3   <= comb2;
      data_out <= comb3;
    end

  // Valid strobe once the filter has filled
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      fill       <= '0;
      data_valid <= 1'b0;
    end else begin
      data_valid <= strobe && fill == 2'(FILL_WORDS);
      if (strobe && fill != 2'(FILL_WORDS)) fill <= fill + 1'b1;
    end

endmodule
