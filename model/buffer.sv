// buffer into the mixer input: differential output over OUT at 770 MHz
module noon_buffer (
  output real gain_re,
  output real gain_im
);
  import noon_params::value;

  initial begin
    gain_re = value("buffer_re");
    gain_im = value("buffer_im");
  end
endmodule
