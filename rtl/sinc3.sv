// Sinc3 decimator by 128
`timescale 1ns / 1ps

module sinc3 (
  input  logic               clk,
  input  logic               reset,   // synchronous, active high
  input  logic               dout,    // modulator bit, 1 = +1, 0 = -1
  // data / 2^21 is the sinc3-weighted mean of the bits in full-scale units, from -2^21 to
  // 2^21 - 1 in steps of 2. Only 382 ones in a row would give +2^21: that word is clipped to
  // 2^21 - 1, the one odd value.
  output logic signed [21:0] data,
  output logic               valid    // one CLK cycle per new word
);

  localparam int Width = 22;

  logic             sampled;
  logic [Width-1:0] integrator1, integrator2, integrator3;
  logic [Width-1:0] delay1, delay2, delay3;
  logic [Width-1:0] comb1, comb2, comb3;
  logic [6:0]       phase;
  logic [1:0]       fill;
  logic             tick;

  // Sample DOUT mid-cycle
  // DOUT settles within 1 us after CLK rises and holds until the next rise, so the falling edge
  // sits inside its valid window with margin on both sides. The register needs no reset, because
  // it only ever holds a bit that DOUT carried.
  always_ff @(negedge clk)
    sampled <= dout;

  // Integrate at fs
  // The bits enter as 0 and 1: the window sum S then lies in 0 to 2^21, which 22-bit modular
  // arithmetic holds exactly, and the signed word is 2 S - 2^21.
  always_ff @(posedge clk)
    if (reset) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + Width'(sampled);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end

  // Count the decimation phase
  always_ff @(posedge clk)
    if (reset)
      phase <= '0;
    else
      phase <= phase + 7'd1;

  assign tick = (phase == 7'd0);

  // Differentiate at fs/128
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // Hold the word and strobe
  // The first three words after reset see a partly filled window, so valid is held low for them.
  always_ff @(posedge clk)
    if (reset) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      fill   <= '0;
      data   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (tick) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        data   <= comb3[Width-1] ? 22'sh1fffff : {~comb3[20], comb3[19:0], 1'b0};
        if (fill != 2'd3)
          fill <= fill + 2'd1;
        valid <= (fill == 2'd3);
      end
    end

endmodule
