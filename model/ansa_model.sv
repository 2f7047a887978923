// Ansa modulator, real-number model
`timescale 1ns / 1ps

package ansa_settling;

  // One integration phase, after "Behavioural modelling of a second-order switched-capacitor
  // sigma-delta modulator", chapter 5, eqs. 5.12 to 5.16
  // The output slews or settles from its jump at p2d, not from y. The ratio is the total Cs/Ci
  // on the summing node.
  function automatic real settle(input real y, input real step, input real ratio, input real a0,
                                 input real tau, input real slew, input real t, input real jump,
                                 input real swing);
    real target, start, distance, size, direction, t0, settled;

    // charge conservation with leak
    target = (a0 + 1.0) / (a0 + 1.0 + ratio) * y + a0 / (a0 + 1.0 + ratio) * step;

    // jump at p2d
    start = y + jump * step;
    distance = target - start;
    size = distance < 0.0 ? -distance : distance;
    direction = distance < 0.0 ? -1.0 : 1.0;

    // linear settling, or slew until t0 and then settle
    if (size <= slew * tau) begin
      settled = target - distance * $exp(-t / tau);
    end else begin
      t0 = size / slew - tau;
      if (t0 >= t)
        settled = start + direction * slew * t;
      else
        settled = target - direction * slew * tau * $exp(-(t - t0) / tau);
    end

    // clip at the swing
    if (settled > swing) settled = swing;
    if (settled < -swing) settled = -swing;
    return settled;
  endfunction

  // Seed of one random stream (splitmix64 of the seed and the stream number)
  function automatic integer stream_seed(input integer seed, input integer stream);
    bit [63:0] z;
    z = {seed[31:0], stream[31:0]} + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return z[31:0];
  endfunction

endpackage


// Seeded normal sequence
module ansa_normal;
  integer state;

  // Draw with a standard deviation of 1e6 and scale, because $dist_normal returns an integer.
  function real next();
    next = $dist_normal(state, 0, 1000000) * 1.0e-6;
  endfunction
endmodule


// First integrator: Cs1, Ci1 and ota1
module ansa_int1;
  real a1, vref, a0, tau, slew, t, jump, swing, offset, qinj, isi, cubic;

  // One cycle from y with sampled input u, decision v after v_last and input-referred noise (V)
  // isi: a step that follows each change of the decision, as the reference switches leave it
  // cubic: the static transfer's third-order term, in FS per FS cubed
  function real next(input real y, input real u, input real v, input real v_last, input real noise);
    real step;
    step = a1 * ((u + cubic * u * u * u - v) * vref + noise - offset) + qinj + isi * (v - v_last);
    next = ansa_settling::settle(y, step, a1, a0, tau, slew, t, jump, swing);
  endfunction
endmodule


// Second integrator: Cs2, Cd2, Ci2 and ota2
module ansa_int2;
  real a2, c2, vref, a0, tau, slew, t, jump, swing, offset;

  // One cycle from y with y1 held on Cs2, decision v and input-referred noise (V)
  // Cs2 and Cd2 both face the summing node in p2, so both set the leak and carry the offset.
  function real next(input real y, input real y1, input real v, input real noise);
    real step;
    step = a2 * (y1 + noise) - c2 * vref * v - (a2 + c2) * offset;
    next = ansa_settling::settle(y, step, a2 + c2, a0, tau, slew, t, jump, swing);
  endfunction
endmodule


// Comparator
module ansa_comparator;
  real offset;

  function integer decide(input real y2);
    decide = y2 + offset >= 0.0 ? 1 : -1;
  endfunction
endmodule


// Input sampling with jitter
module ansa_sampler;
  real fs, dc, amp, freq, tau, t, jitter_rms;
  integer on, seed;

  ansa_normal jitter();

  task start();
    jitter.state = ansa_settling::stream_seed(seed, 1);
  endtask

  // Input at time (s)
  function real applied(input real time_s);
    applied = dc + amp * $sin(2.0 * 3.14159265358979323846 * freq * time_s);
  endfunction

  // Sample n, with Cs1 left at the last DAC level by the previous p2
  function real sample(input integer n, input real v_last);
    real delta, u;
    delta = on != 0 ? jitter_rms * jitter.next() : 0.0;
    u = applied(n / fs + delta);
    sample = u + (v_last - u) * $exp(-t / tau);
  endfunction
endmodule


// Noise sources
module ansa_noise;
  real fs, int1_rms, flicker_kf, int2_rms;
  integer on, seed;
  real int1_input, int2_input;

  // Flicker noise is a bank of one-pole sources, two a decade from 1 Hz to 100 kHz, each of
  // variance kf ln(sqrt(10)); their sum follows kf/f within 0.1 dB over the band.
  localparam integer Poles = 11;
  real pole [0:Poles-1];
  real gain [0:Poles-1];
  real level [0:Poles-1];

  ansa_normal white1();
  ansa_normal flicker();
  ansa_normal white2();

  task start();
    real sigma;
    white1.state = ansa_settling::stream_seed(seed, 2);
    flicker.state = ansa_settling::stream_seed(seed, 3);
    white2.state = ansa_settling::stream_seed(seed, 4);
    sigma = $sqrt(flicker_kf * $ln(10.0) / 2.0);
    for (int k = 0; k < Poles; k++) begin
      pole[k] = $exp(-2.0 * 3.14159265358979323846 * $pow(10.0, k / 2.0) / fs);
      gain[k] = sigma * $sqrt(1.0 - pole[k] * pole[k]);
      level[k] = on != 0 && flicker_kf > 0.0 ? sigma * flicker.next() : 0.0;
    end
    int1_input = 0.0;
    int2_input = 0.0;
  endtask

  // Draw this cycle's noise at each integrator's input (V)
  task draw();
    real sum;
    int1_input = 0.0;
    int2_input = 0.0;
    if (on != 0) begin
      if (int1_rms > 0.0) int1_input = int1_rms * white1.next();
      if (flicker_kf > 0.0) begin
        sum = 0.0;
        for (int k = 0; k < Poles; k++) begin
          level[k] = pole[k] * level[k] + gain[k] * flicker.next();
          sum = sum + level[k];
        end
        int1_input = int1_input + sum;
      end
      if (int2_rms > 0.0) int2_input = int2_rms * white2.next();
    end
  endtask
endmodule


// Modulator
module ansa_model (input logic clk, output logic dout);

  // defaults: model/characterise.py at tt, rounded

  parameter real fs = 256e3;
  parameter real vref = 0.8;
  parameter real u_dc = 0.0;
  parameter real u_amp = 0.5;
  parameter real u_freq = 300.78125;
  parameter real a1 = 0.25;
  parameter real a2 = 0.5;
  parameter real c2 = 0.25;
  parameter real int1_a0 = 9800.0;
  parameter real int2_a0 = 10000.0;
  parameter real int1_tau = 57e-9;
  parameter real int2_tau = 150e-9;
  parameter real int1_slew = 1.34e6;
  parameter real int2_slew = 0.79e6;
  parameter real int1_t = 1.93e-6;
  parameter real int2_t = 1.93e-6;
  parameter real int1_jump = -1.58;
  parameter real int2_jump = -0.81;
  parameter real int1_swing = 1.7;
  parameter real int2_swing = 1.7;
  parameter real int1_offset = 0.0;
  parameter real int1_qinj = 0.0;
  parameter real int1_isi = 0.17e-3;
  parameter real int1_cubic = 0.0;
  parameter real int2_offset = 0.0;
  parameter real comp_offset = 0.0;
  parameter real samp_tau = 3.5e-9;
  parameter real samp_t = 1.9e-6;
  parameter integer noise_on = 1;
  parameter integer seed = 1;
  parameter real noise_in_rms = 160e-6;
  parameter real flicker_in_kf = 9.7e-12;
  parameter real noise_int2_rms = 204e-6;
  parameter real jitter_rms = 1e-9;

  ansa_sampler sampler();
  ansa_noise noise();
  ansa_int1 int1();
  ansa_int2 int2();
  ansa_comparator comparator();

  string params_file, trace_file, step_in_file, step_out_file;
  string required[$];
  string given[$];
  integer trace = 0;
  integer cycles = 0;
  integer n = 0;
  integer v = 1;
  real u, u_sampled, y1 = 0.0, y2 = 0.0, y2_next, v_last = 0.0;

  // Setting by name
  task set(input string name, input real value, output bit found);
    found = 1;
    if (!(value == value) || value > 1e300 || value < -1e300)
      $fatal(1, "ansa_model: %s is not a finite number", name);
    if (name == "fs") begin sampler.fs = value; noise.fs = value; end
    else if (name == "vref") begin int1.vref = value; int2.vref = value; end
    else if (name == "u_dc") sampler.dc = value;
    else if (name == "u_amp") sampler.amp = value;
    else if (name == "u_freq") sampler.freq = value;
    else if (name == "a1") int1.a1 = value;
    else if (name == "a2") int2.a2 = value;
    else if (name == "c2") int2.c2 = value;
    else if (name == "int1_a0") int1.a0 = value;
    else if (name == "int2_a0") int2.a0 = value;
    else if (name == "int1_tau") int1.tau = value;
    else if (name == "int2_tau") int2.tau = value;
    else if (name == "int1_slew") int1.slew = value;
    else if (name == "int2_slew") int2.slew = value;
    else if (name == "int1_t") int1.t = value;
    else if (name == "int2_t") int2.t = value;
    else if (name == "int1_jump") int1.jump = value;
    else if (name == "int2_jump") int2.jump = value;
    else if (name == "int1_swing") int1.swing = value;
    else if (name == "int2_swing") int2.swing = value;
    else if (name == "int1_offset") int1.offset = value;
    else if (name == "int1_qinj") int1.qinj = value;
    else if (name == "int1_isi") int1.isi = value;
    else if (name == "int1_cubic") int1.cubic = value;
    else if (name == "int2_offset") int2.offset = value;
    else if (name == "comp_offset") comparator.offset = value;
    else if (name == "samp_tau") sampler.tau = value;
    else if (name == "samp_t") sampler.t = value;
    else if (name == "noise_on") begin
      if (value != 0.0 && value != 1.0) $fatal(1, "ansa_model: noise_on must be 0 or 1, not %g", value);
      noise.on = $rtoi(value);
      sampler.on = $rtoi(value);
    end
    else if (name == "seed") begin
      if (value != $rtoi(value)) $fatal(1, "ansa_model: seed must be an integer, not %g", value);
      noise.seed = $rtoi(value);
      sampler.seed = $rtoi(value);
    end
    else if (name == "noise_in_rms") noise.int1_rms = value;
    else if (name == "flicker_in_kf") noise.flicker_kf = value;
    else if (name == "noise_int2_rms") noise.int2_rms = value;
    else if (name == "jitter_rms") sampler.jitter_rms = value;
    else found = 0;
  endtask

  // The stimulus and the clock are the bench's; a characterised run gives every other parameter
  function automatic bit stimulus(input string name);
    return name == "fs" || name == "u_dc" || name == "u_amp" || name == "u_freq" ||
           name == "noise_on" || name == "seed";
  endfunction

  // Copy the parameters
  task preset(input string name, input real value);
    bit found;
    set(name, value, found);
    if (!stimulus(name)) required.push_back(name);
  endtask

  task defaults();
    preset("fs", fs);
    preset("vref", vref);
    preset("u_dc", u_dc);
    preset("u_amp", u_amp);
    preset("u_freq", u_freq);
    preset("a1", a1);
    preset("a2", a2);
    preset("c2", c2);
    preset("int1_a0", int1_a0);
    preset("int2_a0", int2_a0);
    preset("int1_tau", int1_tau);
    preset("int2_tau", int2_tau);
    preset("int1_slew", int1_slew);
    preset("int2_slew", int2_slew);
    preset("int1_t", int1_t);
    preset("int2_t", int2_t);
    preset("int1_jump", int1_jump);
    preset("int2_jump", int2_jump);
    preset("int1_swing", int1_swing);
    preset("int2_swing", int2_swing);
    preset("int1_offset", int1_offset);
    preset("int1_qinj", int1_qinj);
    preset("int1_isi", int1_isi);
    preset("int1_cubic", int1_cubic);
    preset("int2_offset", int2_offset);
    preset("comp_offset", comp_offset);
    preset("samp_tau", samp_tau);
    preset("samp_t", samp_t);
    preset("noise_on", noise_on);
    preset("seed", seed);
    preset("noise_in_rms", noise_in_rms);
    preset("flicker_in_kf", flicker_in_kf);
    preset("noise_int2_rms", noise_int2_rms);
    preset("jitter_rms", jitter_rms);
  endtask

  // Strip a comment
  function string uncommented(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  // Read name-value lines
  task read_params(input string file);
    string line, name, rest;
    real value;
    integer fd, count, number;
    bit found;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "ansa_model: cannot open the params file %s", file);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      count = $sscanf(uncommented(line), "%s %g %s", name, value, rest);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "ansa_model: %s line %0d: expected 'name value'", file, number);
      set(name, value, found);
      if (!found) $fatal(1, "ansa_model: %s line %0d: unknown parameter %s", file, number, name);
      given.push_back(name);
    end
    $fclose(fd);
  endtask

  // Refuse a characterised run that falls back on a default
  task complete(input string file);
    string missing;
    bit seen;
    missing = "";
    foreach (required[i]) begin
      seen = 0;
      foreach (given[j]) if (given[j] == required[i]) seen = 1;
      if (!seen) missing = {missing, " ", required[i]};
    end
    if (missing.len() > 0) $fatal(1, "ansa_model: %s gives no%s", file, missing);
  endtask

  // Check the ranges
  task positive(input string name, input real value);
    if (!(value > 0.0)) $fatal(1, "ansa_model: %s must be positive, not %g", name, value);
  endtask

  task not_negative(input string name, input real value);
    if (!(value >= 0.0)) $fatal(1, "ansa_model: %s must not be negative, not %g", name, value);
  endtask

  task check();
    positive("fs", sampler.fs);
    positive("vref", int1.vref);
    positive("a1", int1.a1);
    positive("a2", int2.a2);
    positive("c2", int2.c2);
    positive("int1_a0", int1.a0);
    positive("int2_a0", int2.a0);
    positive("int1_tau", int1.tau);
    positive("int2_tau", int2.tau);
    positive("int1_slew", int1.slew);
    positive("int2_slew", int2.slew);
    positive("int1_t", int1.t);
    positive("int2_t", int2.t);
    positive("int1_swing", int1.swing);
    positive("int2_swing", int2.swing);
    positive("samp_tau", sampler.tau);
    positive("samp_t", sampler.t);
    not_negative("u_freq", sampler.freq);
    not_negative("noise_in_rms", noise.int1_rms);
    not_negative("flicker_in_kf", noise.flicker_kf);
    not_negative("noise_int2_rms", noise.int2_rms);
    not_negative("jitter_rms", sampler.jitter_rms);
  endtask

  // Step mode: int1's update of each line 'y1 u v v_last', noise and jitter off
  // The sampled input is taken as u, because a line does not hold the previous decision.
  task steps(input string in_file, input string out_file);
    string line, rest;
    real y, u_step, v_step, v_before;
    integer fd_in, fd_out, count, number;
    fd_in = $fopen(in_file, "r");
    if (fd_in == 0) $fatal(1, "ansa_model: cannot open step_in %s", in_file);
    fd_out = $fopen(out_file, "w");
    if (fd_out == 0) $fatal(1, "ansa_model: cannot open step_out %s", out_file);
    number = 0;
    while ($fgets(line, fd_in)) begin
      number++;
      count = $sscanf(uncommented(line), "%g %g %g %g %s", y, u_step, v_step, v_before, rest);
      if (count <= 0) continue;
      if (count != 4) $fatal(1, "ansa_model: %s line %0d: expected 'y1 u v v_last'", in_file, number);
      if (v_step != 1.0 && v_step != -1.0)
        $fatal(1, "ansa_model: %s line %0d: v must be +1 or -1, not %g", in_file, number, v_step);
      $fwrite(fd_out, "%.15e\n", int1.next(y, u_step, v_step, v_before, 0.0));
    end
    $fclose(fd_in);
    $fclose(fd_out);
  endtask

  initial begin
    dout = 1'b0;

    // Settings
    defaults();
    if ($value$plusargs("params=%s", params_file)) read_params(params_file);
    if ($test$plusargs("complete")) begin
      if (params_file.len() == 0) $fatal(1, "ansa_model: +complete needs +params");
      complete(params_file);
    end
    check();
    sampler.start();
    noise.start();

    // Step mode
    if ($value$plusargs("step_in=%s", step_in_file) || $value$plusargs("step_out=%s", step_out_file)) begin
      if (!$value$plusargs("step_in=%s", step_in_file) || !$value$plusargs("step_out=%s", step_out_file))
        $fatal(1, "ansa_model: step mode needs both +step_in and +step_out");
      steps(step_in_file, step_out_file);
      $finish;
    end

    // Free run
    if ($value$plusargs("cycles=%d", cycles) && cycles <= 0)
      $fatal(1, "ansa_model: +cycles must be positive");
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = $fopen(trace_file, "w");
      if (trace == 0) $fatal(1, "ansa_model: cannot open the trace %s", trace_file);
      $fwrite(trace, "n u v y1 y2\n");
    end

    forever begin
      @(posedge clk);

      // decide at the rise of p1
      v = comparator.decide(y2);
      dout <= #100 (v > 0);

      // sample in p1
      u = sampler.applied(n / sampler.fs);
      u_sampled = sampler.sample(n, v_last);

      // integrate in p2 (int2 takes y1[n], held on Cs2 since p1)
      noise.draw();
      y2_next = int2.next(y2, y1, v, noise.int2_input);
      y1 = int1.next(y1, u_sampled, v, v_last, noise.int1_input);
      y2 = y2_next;

      if (trace != 0) $fwrite(trace, "%0d %.15e %0d %.15e %.15e\n", n, u, v, y1, y2);
      v_last = v;
      n++;
      if (n == cycles) begin
        if (trace != 0) $fclose(trace);
        $finish;
      end
    end
  end

endmodule
