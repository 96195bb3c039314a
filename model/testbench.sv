`timescale 1s / 1fs

module testbench #(
  parameter real period_s = 25e-9,
  parameter real hold_read_s = 10e-9,
  parameter int settling_holds = 4,
  parameter real step_s = 10e-12,
  parameter real frequency_hz,
  parameter real amplitude_v,
  parameter real offset_v = 0.0,
  parameter int points,

  parameter real track_tau_s,
  parameter real track_tau_linear_per_v,
  parameter real track_tau_square_per_v2,
  parameter real sample_delay_s,
  parameter real transfer0,
  parameter real transfer1,
  parameter real transfer2,
  parameter real transfer3,
  parameter real transfer4,
  parameter real transfer5,
  parameter real hold_delay_s,
  parameter real slew_v_per_s,
  parameter real settle_tau_s,
  parameter real droop_v_per_s,
  parameter real droop_per_s,
  parameter real noise_track_v,
  parameter real noise_hold_v,
  parameter int noise_on,
  parameter int seed
);

  logic clk;
  real v, u_p, u_n, held;
  real edge_v;
  int hold, index, samples;

  mestrack_model #(
    .track_tau_s(track_tau_s),
    .track_tau_linear_per_v(track_tau_linear_per_v),
    .track_tau_square_per_v2(track_tau_square_per_v2),
    .sample_delay_s(sample_delay_s),
    .transfer0(transfer0),
    .transfer1(transfer1),
    .transfer2(transfer2),
    .transfer3(transfer3),
    .transfer4(transfer4),
    .transfer5(transfer5),
    .hold_delay_s(hold_delay_s),
    .slew_v_per_s(slew_v_per_s),
    .settle_tau_s(settle_tau_s),
    .droop_v_per_s(droop_v_per_s),
    .droop_per_s(droop_per_s),
    .noise_track_v(noise_track_v),
    .noise_hold_v(noise_hold_v),
    .noise_on(noise_on),
    .seed(seed),
    .step_s(step_s)
  ) dut (
    .u_p(u_p),
    .u_n(u_n),
    .clk(clk),
    .held(held)
  );

  function automatic real source(input real time_s);
    source = offset_v + amplitude_v * $sin(2.0 * 3.14159265358979323846 * frequency_hz * time_s);
  endfunction

  function automatic bit on_grid(input real time_s);
    on_grid = time_s - $rtoi(time_s / step_s + 0.5) * step_s < 1e-15 &&
              $rtoi(time_s / step_s + 0.5) * step_s - time_s < 1e-15;
  endfunction

  // the model reads its input once a step, so the read and both clock edges must fall on that grid
  initial
    if (!on_grid(period_s / 2.0) || !on_grid(hold_read_s) || hold_read_s >= period_s / 2.0 || points < 1)
      $fatal(1, "period_s / 2 and hold_read_s must be multiples of step_s, with the read inside the hold");

  // differential source
  initial
    forever begin
      v = source($realtime);
      u_p = 0.5 * v;
      u_n = -0.5 * v;
      #(step_s);
    end

  // clock, track first
  initial begin
    clk = 1;
    forever begin
      #(period_s / 2.0) clk = 0;
      #(period_s / 2.0) clk = 1;
    end
  end

  // The read is strobed because the model updates its output in the same time step.
  initial begin
    samples = $fopen("samples.txt", "w");
    if (samples == 0)
      $fatal(1, "cannot open samples.txt");
    for (hold = 0; hold < settling_holds + points; hold++) begin
      @(negedge clk);
      edge_v = source($realtime);
      index = hold - settling_holds;
      #(hold_read_s);
      if (index >= 0)
        $fstrobe(samples, "%0d %.17e %.17e", index, edge_v, held);
    end
    #(step_s);
    $fclose(samples);
    $finish;
  end

endmodule
