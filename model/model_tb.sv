// self-checking testbench of the model on a hand-written parameter set: the trim code
// moves pair 2 by the calculated step, a VCTRL step moves the gain by the slope of a
// single pair, and no output is ever unknown
module model_tb;
  real vctrl, vdd;
  logic [2:0] code;
  real gain_re, gain_im, gain_db, nf_db;
  logic ready;
  int passed = 0, failed = 0;

  noon_ladder_model dut (.vctrl(vctrl), .code(code), .gain_re(gain_re), .gain_im(gain_im),
                         .gain_db(gain_db), .nf_db(nf_db), .ready(ready));

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("pass: %s", what);
    end else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // every output, every time the inputs move
  task automatic settle();
    #1;
    check(ready === 1'b1 && gain_db == gain_db && nf_db == nf_db && gain_re == gain_re && gain_im == gain_im,
          $sformatf("outputs known at %.4f V, code %0d", vctrl, code));
  endtask

  // VCTRL where pair 2 splits its current equally, by bisection over the middle of the range
  function automatic real crossing();
    real low = 0.45 * vdd, high = 0.65 * vdd;
    for (int step = 0; step < 50; step++) begin
      vctrl = 0.5 * (low + high);
      #0;
      if (dut.ib1 > dut.ib2 + dut.ib3) low = vctrl; else high = vctrl;
    end
    return 0.5 * (low + high);
  endfunction

  real low_point, high_point, step_v, slope_db, gain_before, gain_after;
  string mode;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "law";
    vdd = noon_params::value("vdd");

    if (mode == "law") begin
      // a code step moves the pair-2 switch point by pair2_trim_step of VDD, both ways
      step_v = noon_params::value("pair2_trim_step") * vdd;
      code = 4; low_point = crossing(); settle();
      code = 5; high_point = crossing(); settle();
      check(high_point - low_point > 0.98 * step_v && high_point - low_point < 1.02 * step_v,
            $sformatf("code 4 to 5 moves the point where IB1 = IB2 + IB3 by %.5f V, calculated %.5f V", high_point - low_point, step_v));
      code = 4; low_point = crossing(); settle();
      check(low_point - high_point < -0.98 * step_v && low_point - high_point > -1.02 * step_v,
            $sformatf("code 5 to 4 moves it by %.5f V, calculated %.5f V", low_point - high_point, -step_v));
      code = 0; low_point = crossing(); settle();
      code = 7; high_point = crossing(); settle();
      check(high_point - low_point > 0.98 * 7.0 * step_v && high_point - low_point < 1.02 * 7.0 * step_v,
            $sformatf("code 0 to 7 moves it by %.5f V, calculated %.5f V", high_point - low_point, 7.0 * step_v));
      // the gain falls with VCTRL over the whole law
      code = 4;
      vctrl = 0.40 * vdd; settle(); gain_before = gain_db;
      vctrl = 0.80 * vdd; settle(); gain_after = gain_db;
      check(gain_before - gain_after > 40.0, $sformatf("the law falls %.1f dB from VCTRL_MIN to VCTRL_MAX", gain_before - gain_after));
    end else begin
      // single pair: cell 0 alone in weak inversion, gain = 20 log (1 - s((v - vr) / w)),
      // which falls 20 log10(e) / w dB per unit of VDD well above vr
      step_v = 0.01 * vdd;
      slope_db = -20.0 / $ln(10.0) * 0.01 / noon_params::value("head_a_w");
      code = 4;
      vctrl = 0.60 * vdd; settle(); gain_before = gain_db;
      vctrl = vctrl + step_v; settle(); gain_after = gain_db;
      check(gain_after - gain_before > slope_db - 0.1 && gain_after - gain_before < slope_db + 0.1,
            $sformatf("a step up of 0.01 VDD moves the gain %.3f dB, slope gives %.3f dB", gain_after - gain_before, slope_db));
      vctrl = vctrl - step_v; settle(); gain_before = gain_after; gain_after = gain_db;
      check(gain_after - gain_before > -slope_db - 0.1 && gain_after - gain_before < -slope_db + 0.1,
            $sformatf("a step down of 0.01 VDD moves the gain %.3f dB, slope gives %.3f dB", gain_after - gain_before, -slope_db));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "model testbench failed");
    $finish;
  end
endmodule
