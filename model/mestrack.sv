`timescale 1s / 1fs

module mestrack_model #(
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
  parameter int seed,
  // 10 ps is a tenth of the 0.1 ns plate time constant and divides both the half period and the 10 ns read
  parameter real step_s = 10e-12
) (
  input real u_p,
  input real u_n,
  input logic clk,
  output real held
);

  // input reads on the step grid
  real read_time, read_p, read_n, last_p, last_n;

  // track state
  real sampled_p, sampled_n, track_time, track_p, track_n;
  bit tracking;

  // hold state
  real target, drift, hold_time, output_time, level, hold_noise;
  bit holding;
  int noise_state;

  function real track_tau(input real u);
    track_tau = track_tau_s * (1.0 + track_tau_linear_per_v * u + track_tau_square_per_v2 * u * u);
    if (track_tau <= 0.0)
      $fatal(1, "track time constant %e s at %e V is not positive", track_tau, u);
  endfunction

  function real transfer(input real x);
    transfer = transfer0 + x * (transfer1 + x * (transfer2 + x * (transfer3 + x * (transfer4 + x * transfer5))));
  endfunction

  // first-order lag over one interval, exact for an input that is linear within it
  function real lag(input real state, input real start, input real stop, input real interval);
    real tau, slope;
    tau = track_tau(0.5 * (start + stop));
    slope = (stop - start) / interval;
    lag = stop - slope * tau + (state - start + slope * tau) * $exp(-interval / tau);
  endfunction

  // Between reads the input is extrapolated from the last two, to place an off-grid sampling instant.
  task follow_input(input real now);
    real interval, stop_p, stop_n;
    interval = now - track_time;
    if (interval > 0.0) begin
      stop_p = read_p + (read_p - last_p) * (now - read_time) / step_s;
      stop_n = read_n + (read_n - last_n) * (now - read_time) / step_s;
      sampled_p = lag(sampled_p, track_p, stop_p, interval);
      sampled_n = lag(sampled_n, track_n, stop_n, interval);
      track_p = stop_p;
      track_n = stop_n;
    end
    track_time = now;
  endtask

  // output towards a drifting target, slew limited, exact for any interval
  task settle_output(input real now);
    real interval, error, direction, to_edge;
    interval = now - output_time;
    error = target + drift * (output_time - hold_time) - level;
    if ($abs(error) > slew_v_per_s * settle_tau_s) begin
      direction = error > 0.0 ? 1.0 : -1.0;
      to_edge = ($abs(error) - slew_v_per_s * settle_tau_s) / (slew_v_per_s - direction * drift);
      if (interval <= to_edge) begin
        error = error + (drift - direction * slew_v_per_s) * interval;
        interval = 0.0;
      end else begin
        error = direction * slew_v_per_s * settle_tau_s;
        interval = interval - to_edge;
      end
    end
    if (interval > 0.0)
      error = drift * settle_tau_s + (error - drift * settle_tau_s) * $exp(-interval / settle_tau_s);
    level = target + drift * (now - hold_time) - error;
    output_time = now;
  endtask

  function real uniform();
    uniform = ($unsigned($random(noise_state)) + 0.5) / 4294967296.0;
  endfunction

  // The first draw from a small seed lies near 0.5 whatever the seed, so it is dropped.
  initial begin
    noise_state = seed;
    void'(uniform());
    tracking = 1;
    holding = 0;
    level = 0.0;
    hold_noise = 0.0;
    held = 0.0;
    if (noise_on != 0)
      $display("mestrack_model: noise on, %e V rms in track and %e V rms in hold, both estimates from .noise",
               noise_track_v, noise_hold_v);

    #0;
    read_time = 0.0;
    read_p = u_p;
    read_n = u_n;
    last_p = read_p;
    last_n = read_n;
    sampled_p = read_p;
    sampled_n = read_n;
    track_p = read_p;
    track_n = read_n;
    track_time = 0.0;
  end

  // Each step reads the input one delta late, so that an input driven on the same step has landed.
  always begin
    #(step_s);
    #0;
    last_p = read_p;
    last_n = read_n;
    read_time = $realtime;
    read_p = u_p;
    read_n = u_n;
    if (tracking)
      follow_input(read_time);
    if (holding) begin
      settle_output(read_time);
      held = level + hold_noise;
    end
  end

  // sample and hold
  always @(negedge clk) begin
    real radius, angle, track_noise;

    if (sample_delay_s > 0.0)
      #(sample_delay_s);
    follow_input($realtime);
    tracking = 0;
    hold_time = $realtime;

    // noise: an estimate from .noise of the track and hold phases, because ngspice devices are silent in transient
    track_noise = 0.0;
    hold_noise = 0.0;
    if (noise_on != 0) begin
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 2.0 * 3.14159265358979323846 * uniform();
      track_noise = noise_track_v * radius * $cos(angle);
      hold_noise = noise_hold_v * radius * $sin(angle);
    end
    target = transfer(sampled_p - sampled_n + track_noise);
    drift = droop_v_per_s + droop_per_s * target;
    if ($abs(drift) >= slew_v_per_s)
      $fatal(1, "droop of %e V/s is not below the slew rate", drift);

    if (hold_delay_s > sample_delay_s)
      #(hold_delay_s - sample_delay_s);
    level = 0.0;
    output_time = $realtime;
    holding = 1;
    held = level + hold_noise;
  end

  // track with the output reset
  always @(posedge clk) begin
    holding = 0;
    level = 0.0;
    hold_noise = 0.0;
    held = 0.0;
    tracking = 1;
    track_time = $realtime;
    track_p = read_p + (read_p - last_p) * (track_time - read_time) / step_s;
    track_n = read_n + (read_n - last_n) * (track_time - read_time) / step_s;
  end

  initial
    if (hold_delay_s < sample_delay_s || sample_delay_s < 0.0 || settle_tau_s <= 0.0 || slew_v_per_s <= 0.0 ||
        step_s <= 0.0)
      $fatal(1, "needs 0 <= sample_delay_s <= hold_delay_s and positive settle_tau_s, slew_v_per_s and step_s");

endmodule
