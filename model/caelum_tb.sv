`timescale 1ns / 1ps

module caelum_tb;

  logic clk = 0;
  logic bit_out, ready;
  real u = 0;
  real y1, y2;

  caelum_model model (.clk(clk), .u(u), .bit_out(bit_out), .y1(y1), .y2(y2), .ready(ready));

  initial begin
    string input_path, out_path, line, first, extra, rest;
    int input_file, out_file, cycles, count;
    real value, half, state1, state2;

    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "no +input= file");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out= file");
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "%s: cannot open input file", input_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "%s: cannot write", out_path);

    wait (ready);
    half = 0.5e9 / model.fs_hz;
    cycles = 0;
    while ($fgets(line, input_file) > 0) begin
      cycles++;
      count = $sscanf(line, "%s %s", first, extra);
      if (count != 1 || $sscanf(first, "%f%s", value, rest) != 1)
        $fatal(1, "%s:%0d: expected one number", input_path, cycles);
      u = value;

      // states at the start of the cycle
      state1 = y1;
      state2 = y2;
      #(half) clk = 1;
      #(half) clk = 0;
      $fwrite(out_file, "%0d %.9e %.9e\n", bit_out, state1, state2);
    end
    if (cycles == 0) $fatal(1, "%s: no input", input_path);
    $fclose(out_file);
    $finish;
  end

endmodule
