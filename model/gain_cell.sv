// cascode cell k: gain from its tap to OUT against its current. With g the EKV
// interpolation I / (0.5 + sqrt(0.25 + I / ispec)) / (1 + soften I), the softening
// standing for the gm lost to the source resistance, the input device's gm and its
// gate-drain feedforward reach OUT through the cascode's source pole:
//   A = off + c g (j feed - g) / (g + j pole),   c = scale exp(j phase)
module noon_gain_cell #(parameter int INDEX = 0) (
  input  real ib,          // uA that reaches the replica
  output real gain_re,
  output real gain_im
);
  import noon_params::value;

  real scale, phase, ispec, feed, pole, soften, off_re, off_im;
  bit ready = 0;

  initial begin
    scale  = value($sformatf("cell%0d_scale", INDEX));
    phase  = value($sformatf("cell%0d_phase_deg", INDEX)) * 3.14159265358979 / 180.0;
    ispec  = value($sformatf("cell%0d_ispec_ua", INDEX));
    feed   = value($sformatf("cell%0d_feed_ua", INDEX));
    pole   = value($sformatf("cell%0d_pole_ua", INDEX));
    soften = value($sformatf("cell%0d_soften_per_ua", INDEX));
    off_re = value($sformatf("cell%0d_off_re", INDEX));
    off_im = value($sformatf("cell%0d_off_im", INDEX));
    ready = 1;
  end

  real current, g, shape_re, shape_im;

  always @* begin
    current = (ib > 0.0) ? ib : 0.0;
    g = current / (0.5 + $sqrt(0.25 + current / ispec)) / (1.0 + soften * current);
    if (g > 0.0) begin
      shape_re = g * (feed * pole - g * g) / (g * g + pole * pole);
      shape_im = g * g * (feed + pole) / (g * g + pole * pole);
    end else begin
      shape_re = 0.0;
      shape_im = 0.0;
    end
    if (ready) begin
      gain_re = off_re + scale * ($cos(phase) * shape_re - $sin(phase) * shape_im);
      gain_im = off_im + scale * ($cos(phase) * shape_im + $sin(phase) * shape_re);
    end else begin
      gain_re = 0.0 / 0.0;
      gain_im = gain_re;
    end
  end
endmodule
