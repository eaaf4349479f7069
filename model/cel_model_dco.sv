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

  int      band_now;                     // band in the ring, with the settling below
  real     code_used;                    // fine code the ring sees
  real     settle;                       // fractional frequency still owed to the last band change
  realtime settle_time;                  // start of that approach
  real     settle_tau;                   // its time constant, ps
  real     settle_delay;
  real     flicker [FLICKER_POLES];
  real     flicker_rate [FLICKER_POLES];
  real     flicker_sigma;
  real     phase;                        // of the current half period, 0 to 1
  realtime phase_time;                   // when phase was last brought up to date
  real     phase_end;                    // phase at which the half period ends, 1 plus white noise
  real     frequency_now;
  int      seed_value;
  int      band_new;
  real     frequency_before;
  bit      running;
  real     left;
  real     chunk;

  function automatic real code_now();
    real code;
    code = (^fine) === 1'bx ? 128.0 : real'(fine);
    if (dith === 1'b1) code += 1.0;
    if ((^kp) !== 1'bx) code += real'(kp) * (pbb === 1'b1 ? kp_weight : kp_low_weight);
    return code;
  endfunction

  // settle_time is where the approach starts, band_delay_ps after the change
  function automatic real settle_at(input realtime when);
    if (when < settle_time) return settle;
    if (settle_tau <= 0.0) return 0.0;
    return settle * $exp(-(when - settle_time) / settle_tau);
  endfunction

  function automatic real flicker_sum();
    real sum;
    sum = 0.0;
    for (int pole = 0; pole < FLICKER_POLES; pole++) sum += flicker[pole];
    return sum;
  endfunction

  function automatic real frequency(input realtime when);
    return table_freq(band_now, code_used) * (1.0 + settle_at(when)) * (1.0 + flicker_sum())
           * dco_scale;
  endfunction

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

  // Time to the end of the half period at the present inputs, by the midpoint rule so that the
  // bank's settling within it is followed.
  function automatic real time_left();
    real left;
    if (phase >= phase_end) return 0.0;
    left = (phase_end - phase) * 0.5e12 / frequency($realtime);
    return (phase_end - phase) * 0.5e12 / frequency($realtime + left / 2.0);
  endfunction

  // PHASE
  // Brings the phase of the half period up to now at the inputs that held since the last update.
  task automatic advance();
    frequency_now = frequency(($realtime + phase_time) / 2.0);
    if (frequency_now > 0.0) phase += 2.0 * frequency_now * ($realtime - phase_time) * 1e-12;
    phase_time = $realtime;
  endtask

  // EDGES
  // The phase is brought up to date at every input change and at least four times a half
  // period, so an input that speeds the ring up within a half period is late by at most a
  // quarter of it times the change. Verilator serialises timed non-blocking writes from one
  // statement and leaks processes killed by disable fork, so neither can time the edges.
  initial begin
    wait (running);
    forever begin
      if (frequency($realtime) <= 0.0) begin
        #1000;  // stopped DCO
        phase_time = $realtime;
      end else begin
        left = time_left();
        if (left <= 0.001) begin
          advance();
          ck = !ck;
          phase -= phase_end;  // the edge may land up to 1 fs early; the next half period repays it

          // white FM: a half period of T / 2 varies by sqrt(c T / 2)
          phase_end = 1.0;
          if (dco_white_c > 0.0)
            phase_end += 2.0 * frequency_now * $sqrt(dco_white_c * 0.5 / frequency_now) * gaussian();
          if (dco_flicker_b > 0.0) noise_step(0.5e12 / frequency_now);
        end else begin
          chunk = 0.125e12 / frequency($realtime);
          #(left < chunk ? left : chunk);
          advance();
        end
      end
    end
  end

  // INPUTS
  // The bank holds the old frequency for the delay and then approaches the new one with the time
  // constant of the band left and the direction, as a ratio at the fine code of the moment; fine,
  // dith and kp act at once.
  always @(band or fine or dith or kp or pbb) begin
    if (running) begin
      advance();
      if ((^band) !== 1'bx) begin
        band_new = gray_to_binary(band);
        if (band_new != band_now) begin
          frequency_before = table_freq(band_now, code_used) * (1.0 + settle_at($realtime));
          code_used = code_now();
          settle_delay = settle_value(band_new > band_now, band_now, 1'b0);
          settle_tau = settle_value(band_new > band_now, band_now, 1'b1);
          settle = settle_tau > 0.0 || settle_delay > 0.0
                 ? frequency_before / table_freq(band_new, code_used) - 1.0 : 0.0;
          settle_time = $realtime + settle_delay;
          band_now = band_new;
        end
      end
      code_used = code_now();
    end
  end

  initial begin
    ck = 1'b0;
    running = 1'b0;
    band_now = 8;
    code_used = 128.0;
    settle = 0.0;
    settle_time = 0.0;
    settle_tau = 0.0;
    settle_delay = 0.0;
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

    phase = 0.0;
    phase_end = 1.0;
    phase_time = $realtime;
    running = 1'b1;
  end

endmodule
