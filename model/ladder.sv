// capacitive ladder at 770 MHz: each tap over RFIN, and RFIN over the source EMF
module noon_ladder_taps (
  output real tap0_re, output real tap0_im,
  output real tap1_re, output real tap1_im,
  output real tap2_re, output real tap2_im,
  output real tap3_re, output real tap3_im,
  output real input_re, output real input_im
);
  import noon_params::value;

  initial begin
    tap0_re = value("tap0_re");
    tap0_im = value("tap0_im");
    tap1_re = value("tap1_re");
    tap1_im = value("tap1_im");
    tap2_re = value("tap2_re");
    tap2_im = value("tap2_im");
    tap3_re = value("tap3_re");
    tap3_im = value("tap3_im");
    input_re = value("rfin_over_emf_re");
    input_im = value("rfin_over_emf_im");
  end
endmodule
