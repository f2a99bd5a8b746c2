`include "constants.vams"
`include "disciplines.vams"

module manpd_channel(vdd, vss, vref, pd, out, code0, code1, code2, code3, code4, code5, cal, follow, short, strobe, cmp, range);
  inout vdd, vss, vref, pd, out, code0, code1, code2, code3, code4, code5, cal, follow, short, strobe, cmp, range;
  electrical vdd, vss, vref, pd, out, code0, code1, code2, code3, code4, code5, cal, follow, short, strobe, cmp, range;
  electrical inn, stage1, stage2;

  // FEEDBACK RESISTOR
  parameter real rf = 25e3 from (0:inf);             // ohm, at no voltage across it
  parameter real rf_c1 = 0.0;                        // 1/V, against V(pd, out)
  parameter real rf_c2 = 0.0;                        // 1/V^2

  // OTA
  parameter real gain_top = 1000 from (0:inf);       // DC gain with out at vref
  parameter real gain_bottom = 1000 from (0:inf);    // DC gain with out 0.5 V below vref
  parameter real gbw = 1e6 from (0:inf);             // Hz
  parameter real pole2 = 5e6 from (0:inf);           // Hz
  parameter real cin = 0.3e-12 from [0:inf);         // gate and wiring at inn
  parameter real rout = 1e3 from (0:inf);
  parameter real load_r1 = 0.0;                      // ohm, input shift per output current
  parameter real load_r2 = 0.0;                      // ohm/A
  parameter real sink = 40e-6 from (0:inf);          // A, most that out can take in
  parameter real stage_limit = 2.0 from (0:inf);     // V, first stage's internal swing
  parameter real headroom_low = 0.05 from [0:inf);   // V above vss
  parameter real headroom_high = 0.1 from [0:inf);   // V below vdd
  parameter real knee = 0.01 from (0:inf);           // V, width of the swing limit's bend

  // TRIM, INPUT-REFERRED
  parameter real vos_zero = 0.0;                     // V, code 0 with cal low
  parameter real trim_bit0 = -0.00055;
  parameter real trim_bit1 = -0.0011;
  parameter real trim_bit2 = -0.0022;
  parameter real trim_bit3 = -0.0044;
  parameter real trim_bit4 = -0.0088;
  parameter real trim_bit5 = -0.0176;
  parameter real trim_centre = 0.275e-3;              // centring unit while cal is high

  // NOISE, INPUT-REFERRED
  parameter real noise_white = 40e-9 from [0:inf);   // V/sqrt(Hz)
  parameter real noise_corner = 10e3 from [0:inf);   // Hz, where flicker equals white

  // SWITCHES AND LATCH
  parameter real switch_on = 3e3 from (0:inf);
  parameter real switch_off = 1e12 from (0:inf);
  parameter real latch_offset = 0.0;
  parameter real latch_width = 1e-3 from (0:inf);    // V of out - vref for most of the swing
  parameter real latch_out = 1e3 from (0:inf);

  // 200 UA RANGE
  parameter real r2 = 2.8e3 from (0:inf);            // ohm, second branch with its switch
  parameter real r2_c1 = 0.0;                        // 1/V, against V(pd, out)
  parameter real r2_c2 = 0.0;                        // 1/V^2
  parameter real boost = 300e-6 from [0:inf);        // A, added to sink
  parameter real vos_range = 0.0;                    // V, added to the code offset
  parameter real load_r1_range = 0.0;                // ohm
  parameter real load_r2_range = 0.0;                // ohm/A
  parameter real gain_top_range = 1000 from (0:inf);
  parameter real gain_bottom_range = 1000 from (0:inf);
  parameter real gbw_range = 1e6 from (0:inf);       // Hz
  parameter real pole2_range = 5e6 from (0:inf);     // Hz
  parameter real headroom_low_range = 0.05 from [0:inf);
  parameter real headroom_high_range = 0.1 from [0:inf);
  parameter real noise_stage2 = 0.0 from [0:inf);    // V/sqrt(Hz), mostly the boost's mirrored bias noise

  real threshold, code_offset, error, gain, target, low, high, across, drive, load;
  real wide, limit, load_r1_now, load_r2_now, gain_top_now, gain_bottom_now, speed1, speed2;

  analog function real level;
    input value, threshold;
    real value, threshold;
    level = 0.5 * (1 + tanh((value - threshold) / 0.02));
  endfunction

  analog function real softplus;
    input value, width;
    real value, width;
    if (value / width > 30)
      softplus = value;
    else
      softplus = width * ln(1 + exp(value / width));
  endfunction

  analog begin
    threshold = 0.5 * V(vdd, vss);

    // RANGE SELECTION
    // Every range parameter enters as x + wide * (x_range - x). wide is exactly 0 with range
    // low, so the 25 kOhm range computes the same numbers as a model without the range.
    wide = level(V(range, vss), threshold);
    load_r1_now = load_r1 + wide * (load_r1_range - load_r1);
    load_r2_now = load_r2 + wide * (load_r2_range - load_r2);
    gain_top_now = gain_top + wide * (gain_top_range - gain_top);
    gain_bottom_now = gain_bottom + wide * (gain_bottom_range - gain_bottom);
    speed1 = 1 + wide * (gbw_range / gbw - 1);
    speed2 = 1 + wide * (pole2_range / pole2 - 1);
    limit = sink + wide * boost;

    // TRIM CODE
    code_offset = vos_zero
      + trim_bit0 * level(V(code0, vss), threshold) + trim_bit1 * level(V(code1, vss), threshold)
      + trim_bit2 * level(V(code2, vss), threshold) + trim_bit3 * level(V(code3, vss), threshold)
      + trim_bit4 * level(V(code4, vss), threshold) + trim_bit5 * level(V(code5, vss), threshold)
      + trim_centre * level(V(cal, vss), threshold) + wide * vos_range;

    // CALIBRATION SWITCHES
    I(pd, inn) <+ V(pd, inn) * (level(V(follow, vss), threshold) / switch_on + 1 / switch_off);
    I(inn, vref) <+ V(inn, vref) * (level(V(short, vss), threshold) / switch_on + 1 / switch_off);
    I(inn, vss) <+ cin * ddt(V(inn, vss));

    // FEEDBACK RESISTOR
    across = V(pd, out);
    I(pd, out) <+ across / (rf * (1 + rf_c1 * across + rf_c2 * across * across));
    I(pd, out) <+ white_noise(4 * `P_K * $temperature / rf, "rf");

    // SECOND BRANCH
    I(pd, out) <+ wide * across / (r2 * (1 + r2_c1 * across + r2_c2 * across * across));
    I(pd, out) <+ white_noise(wide * 4 * `P_K * $temperature / r2, "r2");

    // OUTPUT SWING AND SINK
    target = V(vref, vss) + V(stage2, vss);
    low = headroom_low + wide * (headroom_low_range - headroom_low);
    high = V(vdd, vss) - (headroom_high + wide * (headroom_high_range - headroom_high));
    target = low + softplus(target - low, knee) - softplus(target - high, knee);
    drive = (V(out, vss) - target) / rout;
    load = drive - softplus(drive - limit, 0.02 * limit);
    I(out, vss) <+ load;

    // FIRST STAGE
    // The DC gain falls as out drops towards the sink while the unity-gain frequency holds,
    // so the stage is written as V/gain + dV/dt/(2 pi gbw) = error. The current that out
    // takes from Rf moves M6's gate, which the load terms refer to the input.
    error = V(vref, inn) + code_offset - load_r1_now * load - load_r2_now * load * load;
    gain = gain_top_now * exp(ln(gain_bottom_now / gain_top_now) * V(vref, out) / 0.5);
    // The range's own gbw and pole2 scale the static terms, not the ddt terms. A ddt whose
    // factor depends on V(range) made ngspice take 13 million iterations on a run with out on
    // its rail, and the scaled form is the same equation.
    I(stage1, vss) <+ speed1 * (V(stage1, vss) / gain - error);
    I(stage1, vss) <+ ddt(V(stage1, vss)) / (2 * `M_PI * gbw);
    I(stage1, vss) <+ speed1 * (softplus(V(stage1, vss) - stage_limit, knee) - softplus(-V(stage1, vss) - stage_limit, knee));
    I(stage1, vss) <+ white_noise(speed1 * speed1 * noise_white * noise_white, "ota");
    I(stage1, vss) <+ flicker_noise(speed1 * speed1 * noise_white * noise_white * noise_corner, 1.0, "ota_flicker");

    // SECOND POLE
    I(stage2, vss) <+ speed2 * (V(stage2, vss) - V(stage1, vss));
    I(stage2, vss) <+ ddt(V(stage2, vss)) / (2 * `M_PI * pole2);
    I(stage2, vss) <+ white_noise(speed2 * speed2 * wide * noise_stage2 * noise_stage2, "stage2");

    // LATCH
    // A continuous comparator is enough because out moves away from vref monotonically
    // through the strobe cycle, and the logic takes cmp at the strobe's falling edge.
    I(cmp, vss) <+ (V(cmp, vss) - V(vdd, vss) * 0.5 * (1 + tanh((V(out, vref) - latch_offset) / latch_width))) / latch_out;
    I(strobe, vss) <+ 0;
    I(range, vss) <+ 0;
  end
endmodule
