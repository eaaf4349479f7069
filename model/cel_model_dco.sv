// Ring DCO of the model: every edge timed from the fitted band-by-fine table.
`timescale 1ps / 1fs
module cel_model_dco
  import cel_model_pkg::*;
(
  input  logic [3:0] band,     // Gray code
  input  logic [7:0] fine,
  input  logic       dith,
  input  logic [1:0] kp,
  input  logic       pbb,
  output logic       ck
);

  localparam int FLICKER_POLES = 11;   // two a decade, 10 kHz to 1 GHz
  localparam real TWO_PI = 6.283185307179586;

  int      band_now;
  real     settle;                       // fractional frequency still owed to the last band change
  realtime settle_time;
  real     flicker [FLICKER_POLES];
  real     flicker_rate [FLICKER_POLES];
  real     flicker_sigma;
  real     half_ps;
  real     edge_time;                    // ps, kept apart from the simulator's rounded time
  real     frequency_start;
  real     frequency_middle;
  int      seed_value;
  int      band_new;
  real     frequency_before;

  function automatic real code_now();
    real code;
    code = (^fine) === 1'bx ? 128.0 : real'(fine);
    if (dith === 1'b1) code += 1.0;
    if (pbb === 1'b1 && (^kp) !== 1'bx) code += real'(kp) * kp_weight;
    return code;
  endfunction

  function automatic real settle_at(input realtime when);
    if (band_tau_ps <= 0.0) return 0.0;
    return settle * $exp(-(when - settle_time) / band_tau_ps);
  endfunction

  function automatic real flicker_sum();
    real sum;
    sum = 0.0;
    for (int pole = 0; pole < FLICKER_POLES; pole++) sum += flicker[pole];
    return sum;
  endfunction

  function automatic real frequency(input realtime when);
    return table_freq(band_now, code_now()) * (1.0 + settle_at(when)) * (1.0 + flicker_sum())
           * dco_scale;
  endfunction

  // BANK SETTLING
  // The bank moves the frequency by a first-order approach with band_tau_ps, taken as a ratio
  // at the fine code of the moment; fine, dith and kp reach the ring at once.
  always @(band) begin
    if (loaded && (^band) !== 1'bx) begin
      band_new = gray_to_binary(band);
      if (band_new != band_now) begin
        frequency_before = table_freq(band_now, code_now()) * (1.0 + settle_at($realtime));
        settle = band_tau_ps > 0.0 ? frequency_before / table_freq(band_new, code_now()) - 1.0 : 0.0;
        settle_time = $realtime;
        band_now = band_new;
      end
    end
  end

  // NOISE
  // Flicker FM is a sum of first-order processes spaced two a decade, each of variance
  // h ln(10) / 2 for S_y(f) = h / f with h = 2 b / f0^2.
  task automatic noise_step(input real step_ps);
    real decay;
    for (int pole = 0; pole < FLICKER_POLES; pole++) begin
      decay = $exp(-flicker_rate[pole] * step_ps * 1e-12);
      flicker[pole] = flicker[pole] * decay + flicker_sigma * $sqrt(1.0 - decay * decay) * gaussian();
    end
  endtask

  // EDGES
  initial begin
    ck = 1'b0;
    band_now = 8;
    settle = 0.0;
    settle_time = 0.0;
    for (int pole = 0; pole < FLICKER_POLES; pole++) begin
      flicker[pole] = 0.0;
      flicker_rate[pole] = TWO_PI * 1e4 * $pow(10.0, 0.5 * pole);
    end
    wait (loaded);
    if (!$value$plusargs("seed=%d", seed_value)) seed_value = 1;
    seed(seed_value);
    flicker_sigma = dco_flicker_b > 0.0
                  ? $sqrt(2.0 * dco_flicker_b / (dco_noise_f0 * dco_noise_f0) * $ln(10.0) / 2.0) : 0.0;

    // each process starts in its stationary spread, so a short run already carries 1/f noise
    if (dco_flicker_b > 0.0)
      for (int pole = 0; pole < FLICKER_POLES; pole++) flicker[pole] = flicker_sigma * gaussian();

    edge_time = $realtime;
    forever begin
      frequency_start = frequency($realtime);
      if (frequency_start <= 0.0) begin
        #1000;  // stopped DCO
        edge_time = $realtime;
      end else begin
        // midpoint rule, so the bank's settling within the half period is followed
        half_ps = 0.5e12 / frequency_start;
        frequency_middle = frequency($realtime + half_ps / 2.0);
        half_ps = 0.5e12 / frequency_middle;
        if (dco_white_c > 0.0) half_ps += $sqrt(dco_white_c * half_ps * 1e-12) * 1e12 * gaussian();
        if (dco_flicker_b > 0.0) noise_step(half_ps);
        edge_time += half_ps;
        #(edge_time - $realtime) ck = !ck;
      end
    end
  end

endmodule
