// steering: a stack of differential pairs splits the mirrored tail among the
// four cells; pair k passes s = logistic((vctrl - vr_k) / w_k) of what reaches it
module noon_steering (
  input  real vctrl,       // fraction of VDD
  input  logic [2:0] code,
  output real ib0,         // uA into each cell's replica
  output real ib1,
  output real ib2,
  output real ib3
);
  import noon_params::value;

  real full_ua;
  real head_a_vr, head_a_w, head_b_vr, head_b_w;
  real boost, boost_vr, boost_w;
  real pair2_vr, pair2_step, pair2_w;
  real pair3_vr, pair3_w;
  bit ready = 0;

  initial begin
    full_ua    = value("steering_full_ua");
    head_a_vr  = value("head_a_vr");
    head_a_w   = value("head_a_w");
    head_b_vr  = value("head_b_vr");
    head_b_w   = value("head_b_w");
    boost      = value("boost");
    boost_vr   = value("boost_vr");
    boost_w    = value("boost_w");
    pair2_vr   = value("pair2_vr_code4");
    pair2_step = value("pair2_trim_step");
    pair2_w    = value("pair2_w");
    pair3_vr   = value("pair3_vr");
    pair3_w    = value("pair3_w");
    ready = 1;
  end

  function automatic real logistic(input real x);
    if (x > 40.0) return 1.0;
    if (x < -40.0) return $exp(x);
    return 1.0 / (1.0 + $exp(-x));
  endfunction

  real head, second, third, kick;

  always @* begin
    if (ready && !$isunknown(code)) begin
      head   = logistic((vctrl - head_a_vr) / head_a_w) * logistic((vctrl - head_b_vr) / head_b_w);
      second = logistic((vctrl - (pair2_vr + pair2_step * (code - 4.0))) / pair2_w);
      third  = logistic((vctrl - pair3_vr) / pair3_w);
      kick   = boost * (1.0 - logistic((vctrl - boost_vr) / boost_w));
      ib0 = full_ua * (1.0 - head + kick);
      ib1 = full_ua * head * (1.0 - second);
      ib2 = full_ua * head * second * (1.0 - third);
      ib3 = full_ua * head * second * third;
    end else begin
      // a control input that is not driven leaves the shares undefined
      ib0 = 0.0 / 0.0;
      ib1 = ib0;
      ib2 = ib0;
      ib3 = ib0;
    end
  end
endmodule
