// Real-number model of the asynchronous SAR converter, with its block parameters read from a file per corner.
`timescale 1ns / 1ps

module sar_adc_model (
    input  real        vinp, vinn,      // V, each input pin, common mode at vcm
    input  real        vrefp, vrefn, vcm,
    input  logic       track,           // high: sample; falling edge: hold and convert
    output logic [7:0] dp,              // bit k decided as 1
    output logic [7:0] dn,              // bit k decided as 0
    output logic       done,
    input  real        vdd, vss
);

  // PARAMETERS
  // Times are in seconds and voltages in volts, as the parameter file holds them.
  real cap_share [1:7];                 // C_k / C_tot, C_tot being the whole array of one side
  real parasitic_ratio;                 // C_p / C_tot at the top plate
  real lag_p [0:2];                     // lag(x) = lag0 + lag1 x + lag2 x^2 of the P sampler, x = vinp - vcm
  real lag_n [0:2];                     // the same for the N sampler, x = vinn - vcm
  real sampled_noise_v;                 // kT/C, differential rms
  real comparator_noise_v;              // input-referred rms
  real comparator_offset_v;             // input at the trip point
  real sign_cycle_s;                    // track falling to bit 7 decided
  real bit_cycle_s;                     // each later bit
  real regeneration_tau_s;
  real regeneration_ref_v;              // input at which the cycle times were taken
  real clear_delay_s;                   // track rising to the rails cleared

  // An input closer to a threshold than this is taken as exactly on it, because the
  // arithmetic of the charge sums leaves about 1e-16 V where the real input is zero.
  localparam real BALANCE_V = 1e-12;

  string  parameter_file;
  integer seed;
  integer noise_on;

  // STATE
  real     top_p, top_n;                // top plates, held after track falls
  real     input_p, input_n;            // inputs as last updated
  realtime input_time;                  // time of that update
  realtime track_rise;                  // start of the present track window
  real     dac_p, dac_n;                // top-plate shift of the bits moved so far
  real     sample_p, sample_n;          // sampled top plates
  real     sampled_noise;               // kT/C draw of the present sample
  real     comparison;                  // comparator input of the present decision
  real     decision_s;
  real     full_scale_v;
  integer  k;
  integer  reported;

  // DEFAULTS AND PARAMETER FILE
  // Icarus mishandles a case on strings, so the names are compared one by one.
  task automatic set_parameter(input string name, input real value);
    if (name == "cap_share_7") cap_share[7] = value;
    else if (name == "cap_share_6") cap_share[6] = value;
    else if (name == "cap_share_5") cap_share[5] = value;
    else if (name == "cap_share_4") cap_share[4] = value;
    else if (name == "cap_share_3") cap_share[3] = value;
    else if (name == "cap_share_2") cap_share[2] = value;
    else if (name == "cap_share_1") cap_share[1] = value;
    else if (name == "parasitic_ratio") parasitic_ratio = value;
    else if (name == "lag_p0") lag_p[0] = value;
    else if (name == "lag_p1") lag_p[1] = value;
    else if (name == "lag_p2") lag_p[2] = value;
    else if (name == "lag_n0") lag_n[0] = value;
    else if (name == "lag_n1") lag_n[1] = value;
    else if (name == "lag_n2") lag_n[2] = value;
    else if (name == "sampled_noise_v") sampled_noise_v = value;
    else if (name == "comparator_noise_v") comparator_noise_v = value;
    else if (name == "comparator_offset_v") comparator_offset_v = value;
    else if (name == "sign_cycle_s") sign_cycle_s = value;
    else if (name == "bit_cycle_s") bit_cycle_s = value;
    else if (name == "regeneration_tau_s") regeneration_tau_s = value;
    else if (name == "regeneration_ref_v") regeneration_ref_v = value;
    else if (name == "clear_delay_s") clear_delay_s = value;
    else $fatal(1, "sar_adc_model: unknown parameter %s in %s", name, parameter_file);
  endtask

  task automatic read_parameters;
    integer file, count, lines;
    string  name;
    real    value;
    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "sar_adc_model: cannot open %s", parameter_file);
    lines = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, " %s %f\n", name, value);
      if (count == 2) begin
        set_parameter(name, value);
        lines = lines + 1;
      end else if (!$feof(file) || count == 1) begin
        $fatal(1, "sar_adc_model: unreadable line %0d of %s", lines + 1, parameter_file);
      end
    end
    $fclose(file);
    // every parameter is needed, so a short file is an error rather than a silent default
    if (lines != 22) $fatal(1, "sar_adc_model: %0d parameters in %s, expected 22", lines, parameter_file);
  endtask

  initial begin
    // ideal design: binary units of 128, no parasitic, lag, offset or noise
    for (int j = 1; j <= 7; j++) cap_share[j] = (2.0 ** (j - 1)) / 128.0;
    parasitic_ratio = 0.0;
    for (int i = 0; i <= 2; i++) begin
      lag_p[i] = 0.0;
      lag_n[i] = 0.0;
    end
    sampled_noise_v = 0.0;
    comparator_noise_v = 0.0;
    comparator_offset_v = 0.0;
    sign_cycle_s = 3.0e-9;
    bit_cycle_s = 3.5e-9;
    regeneration_tau_s = 150e-12;
    regeneration_ref_v = 3.90625e-3;
    clear_delay_s = 0.5e-9;

    if ($value$plusargs("sar_params=%s", parameter_file)) begin
      read_parameters();
      $display("sar_adc_model: parameters from %s", parameter_file);
    end else begin
      $display("sar_adc_model: no +sar_params, ideal nominal parameters");
    end
    if (!$value$plusargs("sar_seed=%d", seed)) seed = 1;
    if (!$value$plusargs("sar_noise=%d", noise_on)) noise_on = 1;
  end

  // SAMPLER
  // Each side tracks through its switch as a first-order network whose time constant
  // depends on the input level, which gives the signal-dependent lag near Nyquist. The
  // time constant is the lag of the held sample, so it holds the turn-off of the switch.
  function automatic real lag(input real lag0, input real lag1, input real lag2, input real x);
    real tau;
    tau = lag0 + lag1 * x + lag2 * x * x;                                // tau(x) = lag0 + lag1 x + lag2 x^2
    return tau > 0.0 ? tau : 0.0;
  endfunction

  function automatic real settle(input real top, input real vin, input real tau, input real seconds);
    if (tau <= 0.0) return vin;
    return vin + (top - vin) * $exp(-seconds / tau);                     // dv/dt = (vin - v) / tau, vin held
  endfunction

  // Brings both top plates up to now, the inputs having been held since their last update.
  task automatic follow;
    realtime from;
    real     seconds;
    from = input_time > track_rise ? input_time : track_rise;
    seconds = ($realtime - from) * 1e-9;
    if (seconds > 0.0) begin
      top_p = settle(top_p, input_p, lag(lag_p[0], lag_p[1], lag_p[2], input_p - vcm), seconds);
      top_n = settle(top_n, input_n, lag(lag_n[0], lag_n[1], lag_n[2], input_n - vcm), seconds);
    end
  endtask

  initial begin
    top_p = 0.0;
    top_n = 0.0;
    input_time = 0;
    track_rise = 0;
  end

  // FULL SCALE
  // Printed once the references are driven, 1 ps after start or else at the first
  // conversion.
  task automatic report_full_scale;
    full_scale_v = 2.0 * (vrefp - vrefn) / (1.0 + parasitic_ratio);      // FS = 2 (vrefp - vrefn) C_tot / (C_tot + C_p)
    $display("full_scale_v = %0.6f", full_scale_v);
    reported = 1;
  endtask

  initial begin
    reported = 0;
    #0.001;
    if (vrefp > vrefn) report_full_scale();
  end

  always @(vinp, vinn) begin
    if (track === 1'b1) follow();
    input_p = vinp;
    input_n = vinn;
    input_time = $realtime;
  end

  // COMPARATOR
  function automatic real gaussian(input real sigma);
    if (sigma <= 0.0 || noise_on == 0) return 0.0;
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Regeneration from a small input adds tau ln(v_ref / |v|) to the cycle.
  function automatic real regeneration(input real v);
    if (v < 0.0) v = -v;
    if (v >= regeneration_ref_v) return 0.0;
    return regeneration_tau_s * $ln(regeneration_ref_v / v);              // t = tau ln(v_ref / |v|)
  endfunction

  // CONVERSION
  always @(negedge track) begin : conversion
    follow();
    track_rise = $realtime;

    // kT/C noise is frozen into the held differential sample
    sampled_noise = gaussian(sampled_noise_v);
    sample_p = top_p + sampled_noise / 2.0;
    sample_n = top_n - sampled_noise / 2.0;
    top_p = sample_p;
    top_n = sample_n;
    dac_p = 0.0;
    dac_n = 0.0;

    if (!reported) report_full_scale();

    for (k = 7; k >= 0; k--) begin
      // the comparator sees the top-plate difference less its offset, plus its own noise
      comparison = (sample_p + dac_p) - (sample_n + dac_n) - comparator_offset_v + gaussian(comparator_noise_v);

      // an input on a threshold never regenerates, so the bit stays unresolved until
      // track rises and the control forces it
      if (comparison < BALANCE_V && comparison > -BALANCE_V) @(posedge track);
      decision_s = (k == 7 ? sign_cycle_s : bit_cycle_s) + regeneration(comparison);
      #(decision_s * 1e9);

      if (comparison > 0.0) dp[k] = 1'b1;
      else dn[k] = 1'b1;

      // Vcm-based switching: a 1 takes the P plate to vrefn and the N plate to vrefp
      if (k >= 1) begin
        dac_p = dac_p + ((comparison > 0.0 ? vrefn : vrefp) - vcm) * cap_share[k] / (1.0 + parasitic_ratio);  // dV_top = dV_bottom C_k / (C_tot + C_p)
        dac_n = dac_n + ((comparison > 0.0 ? vrefp : vrefn) - vcm) * cap_share[k] / (1.0 + parasitic_ratio);
      end
    end
    done = 1'b1;
  end

  // TRACK
  // Track rising aborts a conversion that has not finished, and the sequencer clears
  // every rail shortly after, once the control has had the edge to take the code.
  always @(posedge track) begin
    disable conversion;
    track_rise = $realtime;
    #(clear_delay_s * 1e9);
    if (track === 1'b1) begin
      dp = 8'b0;
      dn = 8'b0;
      done = 1'b0;
    end
  end

  initial begin
    dp = 8'b0;
    dn = 8'b0;
    done = 1'b0;
  end

endmodule
