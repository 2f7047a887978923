// Decimator bench around the modulator model
`timescale 1ns / 1ps

module dec_bench;

  localparam real Period    = 3906.25;   // 256 kHz
  `include "sinc3_reference.svh"
  localparam int  Words     = 600;
  localparam int  Cycles    = 8 + FirstWord + 128 * (Words + 1);

  logic               clk = 1'b0;
  logic               reset = 1'b1;
  logic               dout;
  logic signed [21:0] data;
  logic               valid;

  // Modulator with a -6 dBFS tone at 300.8 Hz
  // The bench has no corner, so the model keeps its nominal block parameters.
  ansa_model #(.u_dc(0.0), .u_amp(0.5), .u_freq(300.78125), .noise_on(1), .seed(1))
    modulator (.clk, .dout);

  sinc3 dut (.clk, .reset, .dout, .data, .valid);

  always #(Period / 2) clk = ~clk;

  // Count edges
  int   cycle = 0;
  int   since_release = 0;
  logic expected = 1'b0;
  always @(posedge clk) begin
    cycle++;
    since_release = reset ? 0 : since_release + 1;
    expected = !reset && since_release - 1 >= FirstWord && (since_release - 1) % 128 == 0;
  end

  // Release reset after four edges
  always @(negedge clk)
    if (cycle == 4) begin
      reset <= 1'b0;
      $display("reset released before edge %0d", cycle);
    end

  // Check each cycle
  int failures = 0;
  int words = 0;
  int first = -1;
  int peak = 0;
  always @(negedge clk) begin
    if (!reset) begin
      if ($isunknown(dout) || $isunknown(data) || $isunknown(valid)) begin
        failures++;
        $display("edge %0d: unknown DOUT, word or strobe", cycle - 1);
      end else if (valid !== expected) begin
        failures++;
        $display("edge %0d: valid %b, expected %b", cycle - 1, valid, expected);
      end else if (valid) begin
        int want;
        want = reference(cycle - 1);
        words++;
        if (first < 0) begin
          first = since_release - 1;
          $display("first word %0d edges after reset was released", first);
        end
        if ((want < 0 ? -want : want) > peak)
          peak = want < 0 ? -want : want;
        if (data !== want) begin
          failures++;
          if (failures <= 10)
            $display("edge %0d: word %0d, reference %0d", cycle - 1, data, want);
        end
        if (words % 100 == 0)
          $display("%0d words checked, %0d failures", words, failures);
      end
    end
    bits[(cycle - 1) % History] = dout;
  end

  // Run and report
  // Words that never came count as failures.
  initial begin
    wait (words == Words || cycle == Cycles);
    @(negedge clk);
    #1;
    if (words < Words) begin
      $display("%0d of %0d words came", words, Words);
      failures += Words - words;
    end
    if (first != FirstWord) begin
      $display("first word after %0d edges, not %0d", first, FirstWord);
      failures++;
    end
    $display("largest word %0d (%.3f FS)", peak, peak / 2.0 ** 21);
    $display("failures = %0d", failures);
    $display("words = %0d", words);
    $finish;
  end

endmodule
