`timescale 1ns / 1ps
// Phasor model of the downconverter. Block gains measured on the transistors come in as plusargs
// (each complex value as NAME_re and NAME_im), one set for each sideband that a case uses: a tone
// above its LO comes out as g x, one below it as g conj(x). The model works out the 10 MHz output
// for the desired channel and both images and prints both rejections, and the core gains with
// their LO2 phases taken out give the A zL + B z*L* + C zL* + D z*L coefficients. In test mode the
// pin carries the amplitude that the mux passes in each window, per volt of RF at the pins, with
// the QQ and IQ cores switched off as the chip switches them.
module imagemixer_model (
    input  logic test_en,
    input  logic sel_i,
    input  logic sel_q,
    output real  pin_amplitude,
    output real  gain_split_db,
    output real  phase_split_deg
);

  // Complex arithmetic on (re, im) pairs
  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  task automatic multiply(input real ar, input real ai, input real br, input real bi, output real re, output real im);
    re = ar * br - ai * bi;
    im = ar * bi + ai * br;
  endtask

  task automatic divide(input real ar, input real ai, input real br, input real bi, output real re, output real im);
    real scale;
    scale = br * br + bi * bi;
    if (scale == 0.0) $fatal(1, "model: division by a zero phasor");
    re = (ar * br + ai * bi) / scale;
    im = (ai * br - ar * bi) / scale;
  endtask

  task automatic parameter_pair(input string name, output real re, output real im);
    if (!$value$plusargs({name, "_re=%f"}, re) || !$value$plusargs({name, "_im=%f"}, im))
      $fatal(1, "model: parameter %s is missing", name);
    if (re != re || im != im) $fatal(1, "model: parameter %s is not a number", name);
  endtask

  // Measured blocks
  real h_i_re, h_i_im, h_q_re, h_q_im;                  // RF to IF1, RF above LO1
  real g_i_re, g_i_im, g_q_re, g_q_im;                  // RF to IF1, RF below LO1
  real lo2_i_re, lo2_i_im, lo2_q_re, lo2_q_im;          // LO2 at the second-mixer quad bases
  // Core gains by sideband (0: IF1 above LO2, k_*; 1: below, m_*) and core, as wired
  localparam int II = 0, QQ = 1, IQ = 2, QI = 3;
  real core_gain_re[2][4], core_gain_im[2][4];
  real t_i_re, t_i_im, t_q_re, t_q_im;                  // polyphase and IF buffer, IF2 I and Q to the load
  real z_re[2][2], z_im[2][2];                          // IF2 I and Q currents to the I and Q path outputs
  real floor_db;

  // Deliberate errors for sweeps: LO1 and LO2 Q phase in degrees, and each core's gain as a fraction
  real lo1_error_deg, lo2_error_deg;
  real core_error[4];

  // One case through the chain, for a unit RF phasor at the pins
  task automatic chain(input bit rf_below_lo1, input bit if1_below_lo2, output real re, output real im);
    real x_i_re, x_i_im, x_q_re, x_q_im, g_re, g_im;
    real i2_re, i2_im, q2_re, q2_im, p_re, p_im;

    if (rf_below_lo1) begin
      x_i_re = g_i_re; x_i_im = g_i_im;
      x_q_re = g_q_re; x_q_im = g_q_im;
    end else begin
      x_i_re = h_i_re; x_i_im = h_i_im;
      x_q_re = h_q_re; x_q_im = h_q_im;
    end

    // Second stage: I = II + QQ, Q = IQ + QI as wired (the signs are in the gains)
    if (if1_below_lo2) begin
      x_i_im = -x_i_im;
      x_q_im = -x_q_im;
    end
    multiply(core_gain_re[if1_below_lo2][II], core_gain_im[if1_below_lo2][II], x_i_re, x_i_im, i2_re, i2_im);
    multiply(core_gain_re[if1_below_lo2][QQ], core_gain_im[if1_below_lo2][QQ], x_q_re, x_q_im, g_re, g_im);
    i2_re += g_re; i2_im += g_im;
    multiply(core_gain_re[if1_below_lo2][IQ], core_gain_im[if1_below_lo2][IQ], x_i_re, x_i_im, q2_re, q2_im);
    multiply(core_gain_re[if1_below_lo2][QI], core_gain_im[if1_below_lo2][QI], x_q_re, x_q_im, g_re, g_im);
    q2_re += g_re; q2_im += g_im;

    // Polyphase and IF buffer
    multiply(t_i_re, t_i_im, i2_re, i2_im, re, im);
    multiply(t_q_re, t_q_im, q2_re, q2_im, p_re, p_im);
    re += p_re; im += p_im;
  endtask

  function automatic string core_name(input int core);
    case (core)
      II: return "ii";
      QQ: return "qq";
      IQ: return "iq";
      default: return "qi";
    endcase
  endfunction

  // Core gain pattern, from the core gains with their LO phases taken out (II, QQ, QI, IQ)
  real core_re[4], core_im[4];

  function automatic real pattern(input real sign_ii, input real sign_qq, input real sign_qi, input real sign_iq);
    real signs[4];
    real re, im;
    signs = '{sign_ii, sign_qq, sign_qi, sign_iq};
    re = 0.0;
    im = 0.0;
    for (int n = 0; n < 4; n++) begin
      re += signs[n] * core_re[n];
      im += signs[n] * core_im[n];
    end
    return magnitude(re, im) / 4.0;
  endfunction

  task automatic decomposition;
    real a;
    divide(core_gain_re[0][II], core_gain_im[0][II], lo2_i_re, -lo2_i_im, core_re[0], core_im[0]);
    divide(-core_gain_re[0][QQ], -core_gain_im[0][QQ], lo2_q_re, -lo2_q_im, core_re[1], core_im[1]);
    divide(core_gain_re[0][QI], core_gain_im[0][QI], lo2_i_re, -lo2_i_im, core_re[2], core_im[2]);
    divide(core_gain_re[0][IQ], core_gain_im[0][IQ], lo2_q_re, -lo2_q_im, core_re[3], core_im[3]);
    a = pattern(1, 1, 1, 1);
    $display("core_a = %g", a);
    $display("core_b_rel = %g", pattern(1, 1, -1, -1) / a);
    $display("core_c_rel = %g", pattern(1, -1, 1, -1) / a);
    $display("core_d_rel = %g", pattern(1, -1, -1, 1) / a);
  endtask

  // Deliberate errors: a phasor turned by degrees
  function automatic real turned_re(input real re, input real im, input real degrees);
    return re * $cos(degrees * 3.14159265358979 / 180.0) - im * $sin(degrees * 3.14159265358979 / 180.0);
  endfunction

  function automatic real turned_im(input real re, input real im, input real degrees);
    return re * $sin(degrees * 3.14159265358979 / 180.0) + im * $cos(degrees * 3.14159265358979 / 180.0);
  endfunction

  function automatic real optional_value(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) value = 0.0;
    if (value != value) $fatal(1, "model: %s is not a number", name);
    return value;
  endfunction

  // LO1 Q later by e turns h_q by +e and g_q by -e; LO2 Q later by e turns its cores' k by +e and m by -e
  task automatic apply_errors;
    real re, im, degrees, scale;
    lo1_error_deg = optional_value("lo1_error_deg");
    lo2_error_deg = optional_value("lo2_error_deg");
    re = h_q_re; im = h_q_im;
    h_q_re = turned_re(re, im, lo1_error_deg); h_q_im = turned_im(re, im, lo1_error_deg);
    re = g_q_re; im = g_q_im;
    g_q_re = turned_re(re, im, -lo1_error_deg); g_q_im = turned_im(re, im, -lo1_error_deg);
    re = lo2_q_re; im = lo2_q_im;
    lo2_q_re = turned_re(re, im, -lo2_error_deg); lo2_q_im = turned_im(re, im, -lo2_error_deg);
    for (int core = 0; core < 4; core++) begin
      core_error[core] = optional_value({"core_error_", core_name(core)});
      scale = 1.0 + core_error[core];
      for (int sideband = 0; sideband < 2; sideband++) begin
        degrees = (core == QQ || core == IQ) ? (sideband ? -lo2_error_deg : lo2_error_deg) : 0.0;
        re = core_gain_re[sideband][core];
        im = core_gain_im[sideband][core];
        core_gain_re[sideband][core] = scale * turned_re(re, im, degrees);
        core_gain_im[sideband][core] = scale * turned_im(re, im, degrees);
      end
    end
  endtask

  real desired_re, desired_im, image1_re, image1_im, image2_re, image2_im;
  real irr1_db, irr2_db;

  // Test mode: the QQ and IQ cores are off, so if2i carries II alone and if2q QI alone. The
  // path outputs for the desired channel give the pin readings of each window.
  real test_i_re, test_i_im, test_q_re, test_q_im;
  real path_i_re, path_i_im, path_q_re, path_q_im, product_re, product_im;
  real pin_i, pin_q, pin_sum;

  // The mux taps the positive side of each path output, and the pin node halves what it passes
  assign pin_amplitude = test_en !== 1'b1 ? 0.0 :
                         sel_i === 1'b1 && sel_q === 1'b1 ? pin_sum :
                         sel_i === 1'b1 && sel_q === 1'b0 ? pin_i :
                         sel_i === 1'b0 && sel_q === 1'b1 ? pin_q : 0.0;

  task automatic test_mode;
    multiply(core_gain_re[0][II], core_gain_im[0][II], h_i_re, h_i_im, test_i_re, test_i_im);
    multiply(core_gain_re[0][QI], core_gain_im[0][QI], h_q_re, h_q_im, test_q_re, test_q_im);
    multiply(z_re[0][0], z_im[0][0], test_i_re, test_i_im, path_i_re, path_i_im);
    multiply(z_re[0][1], z_im[0][1], test_q_re, test_q_im, product_re, product_im);
    path_i_re += product_re; path_i_im += product_im;
    multiply(z_re[1][0], z_im[1][0], test_i_re, test_i_im, path_q_re, path_q_im);
    multiply(z_re[1][1], z_im[1][1], test_q_re, test_q_im, product_re, product_im);
    path_q_re += product_re; path_q_im += product_im;
    pin_i = magnitude(path_i_re, path_i_im) / 4.0;
    pin_q = magnitude(path_q_re, path_q_im) / 4.0;
    pin_sum = magnitude(path_i_re + path_q_re, path_i_im + path_q_im) / 4.0;
    if (pin_i == 0.0 || pin_q == 0.0) $fatal(1, "model: a path output is zero, so the parameters are not measured ones");
    gain_split_db = 20.0 * $log10(pin_i / pin_q);
    divide(path_i_re, path_i_im, path_q_re, path_q_im, product_re, product_im);
    phase_split_deg = $abs($atan2(product_im, product_re)) * 180.0 / 3.14159265358979;
    $display("gain_split_db = %f", gain_split_db);
    $display("phase_split_deg = %f", phase_split_deg);
    $display("pin_i = %g", pin_i);
    $display("pin_q = %g", pin_q);
    $display("pin_sum = %g", pin_sum);
  endtask

  initial begin
    parameter_pair("h_i", h_i_re, h_i_im);
    parameter_pair("h_q", h_q_re, h_q_im);
    parameter_pair("g_i", g_i_re, g_i_im);
    parameter_pair("g_q", g_q_re, g_q_im);
    parameter_pair("lo2_i", lo2_i_re, lo2_i_im);
    parameter_pair("lo2_q", lo2_q_re, lo2_q_im);
    foreach (core_gain_re[sideband, core])
      parameter_pair($sformatf("%s_%s", sideband ? "m" : "k", core_name(core)), core_gain_re[sideband][core],
                     core_gain_im[sideband][core]);
    parameter_pair("t_i", t_i_re, t_i_im);
    parameter_pair("t_q", t_q_re, t_q_im);
    foreach (z_re[output_path, input_path])
      parameter_pair($sformatf("z_%s%s", output_path ? "q" : "i", input_path ? "q" : "i"), z_re[output_path][input_path],
                     z_im[output_path][input_path]);
    if (!$value$plusargs("pass_db=%f", floor_db)) $fatal(1, "model: pass_db is missing");
    apply_errors();

    // Desired 5.9 GHz: above LO1, IF1 above LO2; first image 4.9 GHz: below LO1;
    // second image 5.88 GHz: above LO1, its 480 MHz IF1 below LO2
    chain(1'b0, 1'b0, desired_re, desired_im);
    chain(1'b1, 1'b0, image1_re, image1_im);
    chain(1'b0, 1'b1, image2_re, image2_im);
    if (magnitude(image1_re, image1_im) == 0.0 || magnitude(image2_re, image2_im) == 0.0)
      $fatal(1, "model: an image leaves no output, so the parameters are not measured ones");

    irr1_db = 20.0 * $log10(magnitude(desired_re, desired_im) / magnitude(image1_re, image1_im));
    irr2_db = 20.0 * $log10(magnitude(desired_re, desired_im) / magnitude(image2_re, image2_im));
    $display("gain_db = %f", 20.0 * $log10(magnitude(desired_re, desired_im)));
    $display("irr1_db = %f", irr1_db);
    $display("irr2_db = %f", irr2_db);
    $display("both_pass = %0d", (irr1_db >= floor_db && irr2_db >= floor_db) ? 1 : 0);
    decomposition();
    test_mode();
  end

endmodule
