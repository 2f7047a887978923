// Sinc3 reference for the decimator benches
  localparam int  Taps      = 382;       // 3 x 127 + 1
  localparam int  History   = 512;
  localparam int  Delay     = 4;         // edges from the newest bit's decision to its word
  localparam int  FirstWord = 384;       // edges after the first one with reset low

  // Sinc3 kernel as three boxes of 128 convolved
  int kernel [Taps];
  initial begin
    int box2 [2 * 128 - 1];
    int total;
    foreach (box2[i]) box2[i] = 0;
    foreach (kernel[i]) kernel[i] = 0;
    for (int i = 0; i < 128; i++)
      for (int j = 0; j < 128; j++)
        box2[i + j]++;
    for (int i = 0; i < 2 * 128 - 1; i++)
      for (int j = 0; j < 128; j++)
        kernel[i + j] += box2[i];
    total = 0;
    foreach (kernel[i]) total += kernel[i];
    if (total != 1 << 21)
      $fatal(1, "kernel sums to %0d, not 2^21", total);
  end

  // Bits by the edge that decided them
  logic bits [History];

  function automatic int reference(int edge_index);
    int sum = 0;
    for (int k = 0; k < Taps; k++)
      sum += kernel[k] * (bits[(edge_index - Delay - k) % History] ? 1 : -1);
    return sum == (1 << 21) ? (1 << 21) - 1 : sum;
  endfunction
