// Decimator reset test
`timescale 1ns / 1ps

module dec_reset;

  localparam real Period    = 3906.25;   // 256 kHz
  `include "sinc3_reference.svh"
  localparam int  Cycles    = 40000;

  logic               clk = 1'b0;
  logic               reset = 1'b1;
  logic               dout;
  logic signed [21:0] data;
  logic               valid;

  sinc3 dut (.clk, .reset, .dout, .data, .valid);

  always #(Period / 2) clk = ~clk;

  // Bench bit source
  // Runs of ones and zeros reach both ends of the range (the clipped word and -2^21), then a
  // first-order loop on a 0.9 FS sine and a 16-bit LFSR give busy bitstreams.
  int   cycle = 0;
  real  accumulator = 0.0;
  logic [15:0] lfsr = 16'hace1;

  function automatic logic next_bit(int n);
    real u;
    logic v;
    if (n < 1500)
      return 1'b1;
    if (n < 3000)
      return 1'b0;
    if (n < 20000) begin
      u = 0.9 * $sin(2.0 * 3.14159265358979 * n / 997.0);
      v = accumulator >= 0.0;
      accumulator += u - (v ? 1.0 : -1.0);
      return v;
    end
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    return lfsr[0];
  endfunction

  // Drive DOUT 100 ns after each rise, as the modulator does
  always @(posedge clk) begin
    dout <= #100 next_bit(cycle);
    cycle++;
  end

  // Count edges since reset was released
  int   since_release = 0;
  logic expected = 1'b0;
  logic armed = 1'b0;
  always @(posedge clk) begin
    since_release = reset ? 0 : since_release + 1;
    expected = !reset && since_release - 1 >= FirstWord && (since_release - 1) % 128 == 0;
    if (reset)
      armed = 1'b1;
  end

  // Reset mid-stream
  // Events: inside a word period, during the window's fill, on the edge that would carry a word,
  // and a long one; reset changes at falling edges so that every edge sees it settled.
  int events = 0;
  logic word_edge_done = 1'b0;
  always @(negedge clk) begin
    logic asserted;
    asserted = cycle < 4 || cycle == 700 || (cycle >= 1650 && cycle < 1653) || cycle == 1900 ||
               (cycle >= 5000 && cycle < 5050) || (cycle >= 26000 && cycle < 26002);
    if (!word_edge_done && cycle > 8000 && !reset && since_release >= FirstWord &&
        since_release % 128 == 0) begin
      word_edge_done = 1'b1;
      asserted = 1'b1;
    end
    if (asserted && !reset) begin
      events++;
      $display("reset asserted before edge %0d", cycle);
    end
    if (!asserted && reset)
      $display("reset released before edge %0d", cycle);
    reset <= asserted;
  end

  // Check each cycle
  int unknown = 0;
  int failures = 0;
  int words = 0;
  int clipped = 0;
  int lowest = 0;
  always @(negedge clk) begin
    if (armed) begin
      if ($isunknown(data) || $isunknown(valid))
        unknown++;
      else if (valid !== expected) begin
        failures++;
        $display("edge %0d: valid %b, expected %b", cycle - 1, valid, expected);
      end else if (valid) begin
        int want;
        want = reference(cycle - 1);
        words++;
        if (want == (1 << 21) - 1)
          clipped++;
        if (want == -(1 << 21))
          lowest++;
        if (data !== want) begin
          failures++;
          if (failures <= 10)
            $display("edge %0d: word %0d, reference %0d", cycle - 1, data, want);
        end
      end
    end
    bits[(cycle - 1) % History] = dout;
  end

  // Run and report
  initial begin
    wait (cycle == Cycles);
    @(negedge clk);
    #1;
    $display("%0d resets after the first", events);
    $display("%0d words checked, %0d clipped at 2^21 - 1, %0d at -2^21", words, clipped, lowest);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $display("words = %0d", words);
    // No row judges the words after reset, so a mismatch ends the run with an error.
    if (failures != 0 || clipped == 0 || lowest == 0 || words < 200)
      $fatal(1, "words after reset differ from the reference, or too few were checked");
    $finish;
  end

endmodule
