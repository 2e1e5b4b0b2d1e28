// SCARF model testbench

`timescale 1ns / 1ps

module scarf_channel_tb;
  parameter real DT = 0.1e-9;
  parameter real GAIN = 8.0;
  parameter real A1 = 60e-9;
  parameter real A2 = 600e-18;
  parameter real EPS = 0.0;
  parameter real TAUF = 3e-6;
  parameter real RT = 140e3;
  parameter real TAUS = 20e-9;
  parameter real TAUZ = 10e-9;
  parameter real TAUC = 3e-9;
  parameter real BASELINE = 0.43;
  parameter real NOISE_DENSITY = 0.0;
  parameter integer SEED = 1;
  parameter real DISC_OFFSET = 0.0;
  parameter real HYSTERESIS = 4e-3;

  // hit current: 2 ns rise, 2 ns top, 2 ns fall, as the transistor benches
  localparam real EDGE_NS = 2.0;
  localparam integer MAX_HITS = 100000;
  localparam real STEP_NS = DT * 1e9;

  logic clk = 1'b0;
  real i_det = 0.0;
  real vth;
  real out;
  logic trig;

  real hit_ns [0:MAX_HITS-1];
  real hit_fc [0:MAX_HITS-1];
  real level_before [0:MAX_HITS-1];
  real peak [0:MAX_HITS-1];
  integer hits = 0;
  integer current_first = 0;
  integer peak_first = 0;
  integer peak_last = 0;

  string hits_file, wave_file, events_file;
  integer wave = 0, events = 0, wave_every = 1, samples = 0;
  real stop_ns, window_ns, settle_ns, out_sum = 0.0, out_squares = 0.0;
  integer out_count = 0;
  real now_ns;
  logic trig_last = 1'b0;

  scarf_channel #(
    .DT(DT), .GAIN(GAIN), .A1(A1), .A2(A2), .EPS(EPS), .TAUF(TAUF),
    .RT(RT), .TAUS(TAUS), .TAUZ(TAUZ), .TAUC(TAUC), .BASELINE(BASELINE),
    .NOISE_DENSITY(NOISE_DENSITY), .SEED(SEED), .DISC_OFFSET(DISC_OFFSET),
    .HYSTERESIS(HYSTERESIS)
  ) dut (
    .clk(clk), .i_det(i_det), .vth(vth), .out(out), .trig(trig));

  function automatic real trapezoid(real age_ns, real charge_fc);
    real top;
    top = charge_fc * 1e-15 / (2.0 * EDGE_NS * 1e-9);
    if (age_ns < 0.0 || age_ns > 3.0 * EDGE_NS) return 0.0;
    if (age_ns < EDGE_NS) return top * age_ns / EDGE_NS;
    if (age_ns < 2.0 * EDGE_NS) return top;
    return top * (3.0 * EDGE_NS - age_ns) / EDGE_NS;
  endfunction

  // read the hit list: one "time_ns charge_fc" pair a line, in time order
  task automatic read_hits();
    integer file, count;
    real t, q;
    file = $fopen(hits_file, "r");
    if (file == 0) begin
      $display("scarf_channel_tb: cannot open hit list %s", hits_file);
      $fatal(1);
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f\n", t, q);
      if (count == 2) begin
        if (hits == MAX_HITS) begin
          $display("scarf_channel_tb: more than %0d hits", MAX_HITS);
          $fatal(1);
        end
        if (hits > 0 && t < hit_ns[hits-1]) begin
          $display("scarf_channel_tb: hit list out of time order at %g ns", t);
          $fatal(1);
        end
        hit_ns[hits] = t;
        hit_fc[hits] = q;
        level_before[hits] = 0.0;
        peak[hits] = -1e9;
        hits = hits + 1;
      end else if (count != -1) begin
        $display("scarf_channel_tb: unreadable line in %s after %0d hits", hits_file, hits);
        $fatal(1);
      end
    end
    $fclose(file);
  endtask

  initial begin
    if (!$value$plusargs("hits=%s", hits_file)) begin
      $display("scarf_channel_tb: +hits=FILE is required");
      $fatal(1);
    end
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 3000.0;
    if (!$value$plusargs("window_ns=%f", window_ns)) window_ns = 250.0;
    if (!$value$plusargs("settle_ns=%f", settle_ns)) settle_ns = 0.0;
    if (!$value$plusargs("vth=%f", vth)) vth = BASELINE + 8e-3;
    if (!$value$plusargs("wave_every=%d", wave_every)) wave_every = 1;
    if ($value$plusargs("wave=%s", wave_file)) wave = $fopen(wave_file, "w");
    if ($value$plusargs("events=%s", events_file)) events = $fopen(events_file, "w");
    read_hits();
    $display("scarf_channel_tb: %0d hits, %g ns at %g ns steps", hits, stop_ns, STEP_NS);
  end

  always #(STEP_NS / 2.0) clk = ~clk;

  // detector current for the coming rising edge
  always @(negedge clk) begin
    real sum;
    integer k;
    now_ns = $realtime + STEP_NS / 2.0;
    while (current_first < hits && now_ns > hit_ns[current_first] + 3.0 * EDGE_NS)
      current_first = current_first + 1;
    sum = 0.0;
    k = current_first;
    while (k < hits && hit_ns[k] <= now_ns) begin
      sum = sum + trapezoid(now_ns - hit_ns[k], hit_fc[k]);
      k = k + 1;
    end
    i_det = sum;
  end

  // records of the last rising edge
  always @(negedge clk) begin
    integer k;
    real t;
    t = $realtime - STEP_NS / 2.0;
    samples = samples + 1;
    if (wave != 0 && samples % wave_every == 0)
      $fdisplay(wave, "%.4f %.9e %0d", t, out, trig);
    if (t >= settle_ns) begin
      out_sum = out_sum + out;
      out_squares = out_squares + out * out;
      out_count = out_count + 1;
    end

    // edges of trig
    if (events != 0 && trig !== trig_last)
      $fdisplay(events, "%s %.4f", trig ? "rise" : "fall", t);
    trig_last = trig;

    // level before each hit, and its peak within the window
    while (peak_last < hits && hit_ns[peak_last] <= t) begin
      level_before[peak_last] = out;
      peak_last = peak_last + 1;
    end
    for (k = peak_first; k < peak_last; k = k + 1)
      if (out > peak[k]) peak[k] = out;
    while (peak_first < peak_last && t > hit_ns[peak_first] + window_ns) begin
      if (events != 0)
        $fdisplay(events, "hit %.4f %.6f %.9e %.9e", hit_ns[peak_first], hit_fc[peak_first],
                  level_before[peak_first], peak[peak_first]);
      peak_first = peak_first + 1;
    end

    if (t >= stop_ns) begin
      if (events != 0) begin
        $fdisplay(events, "mean %.9e %.9e %0d", out_sum / out_count,
                  $sqrt(out_squares / out_count - (out_sum / out_count) ** 2), out_count);
        $fclose(events);
      end
      if (wave != 0) $fclose(wave);
      $finish;
    end
  end
endmodule
