// cascode cell k: voltage gain from its tap to OUT against the current in its
// replica, with the EKV interpolation |A| = scale I / (0.5 + sqrt(0.25 + I / ispec))
// at the phase of the cell at full current, plus the feedthrough of the cell off
module noon_gain_cell #(parameter int INDEX = 0) (
  input  real ib,          // uA into the replica
  output real gain_re,
  output real gain_im
);
  import noon_params::value;

  real scale, ispec, phase, leak_re, leak_im;
  bit ready = 0;

  initial begin
    scale   = value($sformatf("cell%0d_scale", INDEX));
    ispec   = value($sformatf("cell%0d_ispec_ua", INDEX));
    phase   = value($sformatf("cell%0d_phase_deg", INDEX)) * 3.14159265358979 / 180.0;
    leak_re = value($sformatf("cell%0d_off_re", INDEX));
    leak_im = value($sformatf("cell%0d_off_im", INDEX));
    ready = 1;
  end

  real current, magnitude;

  always @* begin
    current = (ib > 0.0) ? ib : 0.0;
    magnitude = scale * current / (0.5 + $sqrt(0.25 + current / ispec));
    if (ready) begin
      gain_re = leak_re + magnitude * $cos(phase);
      gain_im = leak_im + magnitude * $sin(phase);
    end else begin
      gain_re = 0.0 / 0.0;
      gain_im = gain_re;
    end
  end
endmodule
