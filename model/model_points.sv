// the model at the bench's points: the gain at 17 VCTRL steps at each code listed
// in +codes=..., the noise figure at VCTRL_MIN and the input P1dB at VCTRL_MAX (code 4)
module model_points;
  real vctrl, vdd;
  logic [2:0] code;
  real gain_re, gain_im, gain_db, nf_db;
  logic ready;
  string codes;
  int code_value;

  noon_ladder_model dut (.vctrl(vctrl), .code(code), .gain_re(gain_re), .gain_im(gain_im),
                         .gain_db(gain_db), .nf_db(nf_db), .ready(ready));

  task automatic settle();
    #1;
    if (ready !== 1'b1) $fatal(1, "model: output not ready at %.4f V, code %0d", vctrl, code);
  endtask

  initial begin
    if (!$value$plusargs("codes=%s", codes)) codes = "4";
    vdd = noon_params::value("vdd");
    for (int i = 0; i < codes.len(); i++) begin
      if (codes[i] < "0" || codes[i] > "7") $fatal(1, "model: code '%s' in +codes", codes[i]);
      code = codes[i] - "0";
      for (int step = 0; step <= 16; step++) begin
        vctrl = vdd * (0.40 + 0.025 * step);
        settle();
        $display("model_gain = %0d %.3f %.4f", code, 0.40 + 0.025 * step, gain_db);
      end
    end
    code = 4;
    vctrl = 0.40 * vdd;
    settle();
    $display("model_nf_db = %.4f", nf_db);
    vctrl = 0.80 * vdd;
    settle();
    $display("model_p1db_dbm = %.3f", dut.input_p1db());
    $finish;
  end
endmodule
