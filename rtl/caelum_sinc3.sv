`timescale 1ns / 1ps

// sinc3 decimator by 64: a bit stream at the modulator clock to a 16-bit code at clk / 64
module caelum_sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bit_in,
    output logic signed [15:0] code,
    output logic               valid
);

  // +-1 input, gain 64^3 = 2^18: 20 bits hold every sum, and the integrators may wrap
  localparam int Width = 20;

  logic signed [Width-1:0] integ1, integ2, integ3;
  logic signed [Width-1:0] comb1_delay, comb2_delay, comb3_delay;
  logic signed [Width-1:0] comb1, comb2, comb3;
  logic [5:0] phase;

  // integrators at the bit rate
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + (bit_in ? Width'(1) : -Width'(1));
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase <= '0;
    else phase <= phase + 6'd1;
  end

  // combs at the output rate, each with one output-rate delay
  always_comb begin
    comb1 = integ3 - comb1_delay;
    comb2 = comb1 - comb2_delay;
    comb3 = comb2 - comb3_delay;
  end

  // full scale (all ones) is +2^18, which the shift by 3 makes +32768: saturate to the code's range
  function automatic logic signed [15:0] saturate(input logic signed [Width-1:0] sum);
    logic signed [Width-4:0] scaled;
    scaled = sum[Width-1:3];
    if (scaled > 17'sd32767) return 16'sd32767;
    if (scaled < -17'sd32768) return -16'sd32768;
    return scaled[15:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comb1_delay <= '0;
      comb2_delay <= '0;
      comb3_delay <= '0;
      code <= '0;
      valid <= 1'b0;
    end else begin
      valid <= (phase == 6'd63);
      if (phase == 6'd63) begin
        comb1_delay <= integ3;
        comb2_delay <= comb1;
        comb3_delay <= comb2;
        code <= saturate(comb3);
      end
    end
  end

endmodule
