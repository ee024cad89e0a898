`timescale 1ns / 1ps

module caelum_sinc3_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic bit_in;
  logic signed [15:0] code;
  logic valid;

  caelum_sinc3 dut (
      .clk(clk),
      .rst_n(rst_n),
      .bit_in(bit_in),
      .code(code),
      .valid(valid)
  );

  // 10 MHz
  always #50 clk = ~clk;

  localparam int ResetClocks = 4;

  string bits_path, words_path;
  int bits_file, words_file, status, value, unknown, words;
  logic stream[$];

  function automatic int unknown_bits();
    logic [16:0] outputs;
    int count;
    outputs = {code, valid};
    count = 0;
    for (int i = 0; i < 17; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  // +bits: one 0 or 1 a line; +words: "clock code" for each valid word
  initial begin
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "decim_tb: no +bits=FILE");
    if (!$value$plusargs("words=%s", words_path)) $fatal(1, "decim_tb: no +words=FILE");
    bits_file = $fopen(bits_path, "r");
    if (bits_file == 0) $fatal(1, "decim_tb: cannot read %s", bits_path);
    while (1) begin
      status = $fscanf(bits_file, "%d", value);
      if (status != 1) break;
      if (value != 0 && value != 1) $fatal(1, "decim_tb: %s holds %0d, not a bit", bits_path, value);
      stream.push_back(value[0]);
    end
    if (!$feof(bits_file)) $fatal(1, "decim_tb: %s has a line that is not a bit", bits_path);
    $fclose(bits_file);
    if (stream.size() == 0) $fatal(1, "decim_tb: %s holds no bits", bits_path);
    words_file = $fopen(words_path, "w");
    if (words_file == 0) $fatal(1, "decim_tb: cannot write %s", words_path);

    // inputs unknown until reset is asserted
    rst_n  = 1'bx;
    bit_in = 1'bx;
    unknown = 0;
    words = 0;
    @(negedge clk);
    rst_n = 1'b0;

    // reset held, bit still unknown: outputs checked after the first clock
    @(posedge clk);
    repeat (ResetClocks) begin
      @(negedge clk);
      unknown += unknown_bits();
    end

    // released at a falling edge with the first bit, read back at each falling edge
    rst_n = 1'b1;
    foreach (stream[i]) begin
      bit_in = stream[i];
      @(negedge clk);
      unknown += unknown_bits();
      if (valid !== 1'b0) begin
        $fdisplay(words_file, "%0d %0d", i + 1, code);
        words++;
      end
    end

    $fclose(words_file);
    $display("decim_tb: clocks %0d words %0d unknown_bits %0d", stream.size(), words, unknown);
    $finish;
  end

endmodule
