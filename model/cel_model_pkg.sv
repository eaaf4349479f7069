// Run-time parameters, random numbers and the DCO table of the event-driven model.
`timescale 1ps / 1fs
package cel_model_pkg;

  localparam int BANDS = 16;
  localparam int POINTS_MAX = 64;     // fine codes a band

  // DCO TABLE
  int  points [BANDS];
  real point_fine [BANDS][POINTS_MAX];
  real point_freq [BANDS][POINTS_MAX];  // Hz

  // FITTED PARAMETERS
  real kp_weight = 0.0;                 // fine LSBs a kp unit, pbb high
  real kp_low_weight = 0.0;             // fine LSBs a kp unit, pbb low; 0 where the table has the units on
  real band_tau_ps = 0.0;
  real band_delay_ps = 0.0;             // band change to the start of the bank's settling

  // BANK SETTLING TABLE
  // Entry [direction][band] is the settling of a change that leaves band, direction 1 up and 0
  // down. Between the bands given, delay and time constant are linear in band; beyond them they
  // hold the nearest entry. A direction with no entry takes band_delay_ps and band_tau_ps.
  bit  settle_given [2][BANDS];
  real settle_delay_ps [2][BANDS];
  real settle_tau_ps [2][BANDS];
  real pfd_delay_ps = 0.0;              // later input edge to pbb
  real pfd_offset_ps = 0.0;             // fb minus ref skew at which the decision flips
  real pfd_clear_ps = 0.0;              // later input edge to latches clear
  real ref_buffer_ps = 0.0;             // ref_in to cel_pfd
  real mmd_delay_ps = 0.0;              // ck to fb
  real outdiv_delay_ps = 0.0;           // ck to clk_out
  real dco_white_c = 0.0;               // s, L(df) = f0^2 c / df^2
  real dco_flicker_b = 0.0;             // L(df) = b / df^3 at f0
  real dco_noise_f0 = 0.0;              // Hz, where the noise was sized
  bit  loaded = 1'b0;

  // HARNESS CONTROLS
  real dco_scale = 1.0;                 // multiplies the table; 0 stops the DCO
  real period_bound_ps = 0.0;           // shortest clk_out period allowed
  bit  period_held = 1'b0;              // the bound is checked while set
  int  errors = 0;

  // RANDOM NUMBERS
  // xorshift64*, so Icarus and Verilator draw the same sequence from a seed
  longint unsigned random_state = 64'h9E3779B97F4A7C15;

  function automatic void seed(input int unsigned value);
    random_state = 64'h9E3779B97F4A7C15 ^ (longint'(value) * 64'hBF58476D1CE4E5B9);
    if (random_state == 0) random_state = 64'h1;
  endfunction

  function automatic real uniform();
    longint unsigned word;
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    word = random_state * 64'h2545F4914F6CDD1D;
    return (real'(word >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    return radius * $cos(angle);
  endfunction

  // TABLE LOOK-UP
  // Linear in fine between the fitted codes and straight on past the ends.
  function automatic real table_freq(input int band, input real fine);
    int i;
    real f0;
    real f1;
    real x0;
    real x1;
    i = 0;
    while (i < points[band] - 2 && fine > point_fine[band][i + 1]) i++;
    x0 = point_fine[band][i];
    x1 = point_fine[band][i + 1];
    f0 = point_freq[band][i];
    f1 = point_freq[band][i + 1];
    return f0 + (f1 - f0) * (fine - x0) / (x1 - x0);
  endfunction

  // want_tau picks the time constant, else the delay; Icarus takes no output port on a function
  function automatic real settle_value(input bit up, input int band, input bit want_tau);
    int below;
    int above;
    real low;
    real high;
    below = -1;
    above = -1;
    for (int b = 0; b < BANDS; b++)
      if (settle_given[up][b]) begin
        if (b <= band) below = b;
        if (b >= band && above < 0) above = b;
      end
    if (below < 0 && above < 0) return want_tau ? band_tau_ps : band_delay_ps;
    if (below < 0) below = above;
    if (above < 0) above = below;
    low = want_tau ? settle_tau_ps[up][below] : settle_delay_ps[up][below];
    high = want_tau ? settle_tau_ps[up][above] : settle_delay_ps[up][above];
    if (below == above) return low;
    return low + (high - low) * real'(band - below) / real'(above - below);
  endfunction

  function automatic int gray_to_binary(input logic [3:0] gray);
    return int'({28'd0, gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3)});
  endfunction

  // PARAMETER FILE
  function automatic void fail(input string message);
    $display("cel_model: %s", message);
    $fatal(1, "cel_model: %s", message);
  endfunction

  function automatic void set_scalar(input string key, input real value, input int line_number);
    if (key == "kp_weight") kp_weight = value;
    else if (key == "kp_low_weight") kp_low_weight = value;
    else if (key == "band_tau_ps") band_tau_ps = value;
    else if (key == "band_delay_ps") band_delay_ps = value;
    else if (key == "pfd_delay_ps") pfd_delay_ps = value;
    else if (key == "pfd_offset_ps") pfd_offset_ps = value;
    else if (key == "pfd_clear_ps") pfd_clear_ps = value;
    else if (key == "ref_buffer_ps") ref_buffer_ps = value;
    else if (key == "mmd_delay_ps") mmd_delay_ps = value;
    else if (key == "outdiv_delay_ps") outdiv_delay_ps = value;
    else if (key == "dco_white_c") dco_white_c = value;
    else if (key == "dco_flicker_b") dco_flicker_b = value;
    else if (key == "dco_noise_f0") dco_noise_f0 = value;
    else fail($sformatf("unknown parameter %s on line %0d", key, line_number));
  endfunction

  function automatic void load(input string file);
    int handle;
    int line_number;
    int fields;
    int band;
    int i;
    string line;
    string key;
    string word;
    real fine;
    real value;
    real tau;
    string direction;
    bit  up;
    bit  seen_kp;
    bit  seen_mmd;
    bit  seen_pfd;

    handle = $fopen(file, "r");
    if (handle == 0) fail($sformatf("cannot open parameter file %s", file));
    for (band = 0; band < BANDS; band++) begin
      points[band] = 0;
      settle_given[0][band] = 0;
      settle_given[1][band] = 0;
    end
    line_number = 0;
    seen_kp = 0;
    seen_mmd = 0;
    seen_pfd = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      line_number++;
      key = "";
      fields = $sscanf(line, "%s", key);
      if (fields < 1 || key.len() == 0 || key[0] == "#") continue;

      if (key == "corner") continue;
      if (key == "dco") begin
        fields = $sscanf(line, "%s %d %f %f", word, band, fine, value);
        if (fields != 4 || band < 0 || band >= BANDS || value <= 0.0)
          fail($sformatf("bad dco line %0d", line_number));
        if (points[band] == POINTS_MAX) fail($sformatf("too many fine codes in band %0d", band));
        if (points[band] > 0 && fine <= point_fine[band][points[band] - 1])
          fail($sformatf("fine codes out of order on line %0d", line_number));
        point_fine[band][points[band]] = fine;
        point_freq[band][points[band]] = value;
        points[band]++;
        continue;
      end

      if (key == "band_settle") begin
        fields = $sscanf(line, "%s %s %d %f %f", word, direction, band, value, tau);
        if (fields != 5 || !(direction == "up" || direction == "down"))
          fail($sformatf("bad band_settle line %0d", line_number));
        up = direction == "up";
        if (band < (up ? 0 : 1) || band > (up ? BANDS - 2 : BANDS - 1) || value < 0.0 || tau <= 0.0)
          fail($sformatf("bad band_settle line %0d", line_number));
        if (settle_given[up][band]) fail($sformatf("second band_settle %s %0d on line %0d", direction, band, line_number));
        settle_given[up][band] = 1;
        settle_delay_ps[up][band] = value;
        settle_tau_ps[up][band] = tau;
        continue;
      end

      fields = $sscanf(line, "%s %f", word, value);
      if (fields != 2) fail($sformatf("no value on line %0d", line_number));
      set_scalar(key, value, line_number);
      if (key == "kp_weight") seen_kp = 1;
      if (key == "mmd_delay_ps") seen_mmd = 1;
      if (key == "pfd_delay_ps") seen_pfd = 1;
    end
    $fclose(handle);

    for (band = 0; band < BANDS; band++)
      if (points[band] < 2) fail($sformatf("band %0d has %0d fine codes, at least 2 needed", band, points[band]));
    if (!seen_kp || !seen_mmd || !seen_pfd) fail("kp_weight, mmd_delay_ps or pfd_delay_ps missing");
    if (band_tau_ps < 0.0 || band_delay_ps < 0.0 || dco_white_c < 0.0 || dco_flicker_b < 0.0)
      fail("negative time constant or noise coefficient");
    if (dco_flicker_b > 0.0 && dco_noise_f0 <= 0.0) fail("dco_flicker_b needs dco_noise_f0");
    for (band = 0; band < BANDS; band++)
      for (i = 1; i < points[band]; i++)
        if (point_freq[band][i] <= point_freq[band][i - 1])
          fail($sformatf("band %0d is not monotonic in fine", band));
    loaded = 1'b1;
  endfunction

endpackage
