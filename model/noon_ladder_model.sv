// noon_ladder at 770 MHz: gain, noise figure and input compression against VCTRL and
// trim code. G = B sum_k T_k A_k(IB_k), with IB_k from the steering.
module noon_ladder_model (
  input  real vctrl,          // V
  input  logic [2:0] code,
  output real gain_re,        // OUTP - OUTN over RFIN
  output real gain_im,
  output real gain_db,
  output real nf_db,
  output logic ready
);
  import noon_params::value;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real SOURCE_OHMS = 50.0;
  localparam int COMPRESSION_POINTS = 12;

  real vdd, noise_front, noise_cells, noise_out;
  real holdoff0_engage, holdoff0_block, holdoff0_sink_ua, holdoff0_knee_ua, holdoff0_gain;
  real holdoff1_engage, holdoff1_block, holdoff1_sink_ua, holdoff1_knee_ua, holdoff1_gain;
  real compression_amp[0:COMPRESSION_POINTS-1];
  real compression_re[0:COMPRESSION_POINTS-1];
  real compression_im[0:COMPRESSION_POINTS-1];
  bit loaded = 0;

  initial begin
    vdd = value("vdd");
    noise_front = value("noise_front");
    noise_cells = value("noise_cells");
    noise_out = value("noise_out");
    holdoff0_engage = value("holdoff0_engage");
    holdoff0_block = value("holdoff0_block");
    holdoff0_sink_ua = value("holdoff0_sink_ua");
    holdoff0_knee_ua = value("holdoff0_knee_ua");
    holdoff0_gain = value("holdoff0_gain");
    holdoff1_engage = value("holdoff1_engage");
    holdoff1_block = value("holdoff1_block");
    holdoff1_sink_ua = value("holdoff1_sink_ua");
    holdoff1_knee_ua = value("holdoff1_knee_ua");
    holdoff1_gain = value("holdoff1_gain");
    for (int j = 0; j < COMPRESSION_POINTS; j++) begin
      compression_amp[j] = value($sformatf("compression_amp%0d", j));
      compression_re[j] = value($sformatf("compression_re%0d", j));
      compression_im[j] = value($sformatf("compression_im%0d", j));
    end
    loaded = 1;
  end

  // blocks
  real ib0, ib1, ib2, ib3;
  real a0_re, a0_im, a1_re, a1_im, a2_re, a2_im, a3_re, a3_im;
  real t0_re, t0_im, t1_re, t1_im, t2_re, t2_im, t3_re, t3_im, in_re, in_im;
  real b_re, b_im;

  noon_steering steering (.vctrl(vctrl / vdd), .code(code), .ib0(ib0), .ib1(ib1), .ib2(ib2), .ib3(ib3));
  // hold-offs: a copy of IB3 less a copy of the blocking current and a fixed sink
  // drives a hold device that takes the cell's own current, with a soft knee
  function automatic real softplus(input real net, input real knee);
    if (net / knee > 30.0) return net;
    return knee * $ln(1.0 + $exp(net / knee));
  endfunction

  real held0, held1;
  always @* begin
    held0 = ib0 - holdoff0_gain * softplus(holdoff0_engage * ib3 - holdoff0_block * ib1 - holdoff0_sink_ua, holdoff0_knee_ua);
    held1 = ib1 - holdoff1_gain * softplus(holdoff1_engage * ib3 - holdoff1_block * ib2 - holdoff1_sink_ua, holdoff1_knee_ua);
  end

  noon_gain_cell #(0) cell0 (.ib(held0), .gain_re(a0_re), .gain_im(a0_im));
  noon_gain_cell #(1) cell1 (.ib(held1), .gain_re(a1_re), .gain_im(a1_im));
  noon_gain_cell #(2) cell2 (.ib(ib2), .gain_re(a2_re), .gain_im(a2_im));
  noon_gain_cell #(3) cell3 (.ib(ib3), .gain_re(a3_re), .gain_im(a3_im));
  noon_ladder_taps ladder (.tap0_re(t0_re), .tap0_im(t0_im), .tap1_re(t1_re), .tap1_im(t1_im),
                           .tap2_re(t2_re), .tap2_im(t2_im), .tap3_re(t3_re), .tap3_im(t3_im),
                           .input_re(in_re), .input_im(in_im));
  noon_buffer buffer (.gain_re(b_re), .gain_im(b_im));

  // sum of tap times cell gain, then the buffer
  real sum_re, sum_im, cells_mag, emf_gain2, source_noise, output_noise;

  always @* begin
    sum_re = t0_re * a0_re - t0_im * a0_im + t1_re * a1_re - t1_im * a1_im
           + t2_re * a2_re - t2_im * a2_im + t3_re * a3_re - t3_im * a3_im;
    sum_im = t0_re * a0_im + t0_im * a0_re + t1_re * a1_im + t1_im * a1_re
           + t2_re * a2_im + t2_im * a2_re + t3_re * a3_im + t3_im * a3_re;
    gain_re = b_re * sum_re - b_im * sum_im;
    gain_im = b_re * sum_im + b_im * sum_re;
    gain_db = 10.0 * $log10(gain_re * gain_re + gain_im * gain_im);

    // noise factor: the front referred to the EMF, the cells in proportion to their gains,
    // the load and buffer at the output
    emf_gain2 = (gain_re * gain_re + gain_im * gain_im) * (in_re * in_re + in_im * in_im);
    source_noise = 4.0 * BOLTZMANN * 290.0 * SOURCE_OHMS * emf_gain2;
    cells_mag = $sqrt(a0_re * a0_re + a0_im * a0_im) + $sqrt(a1_re * a1_re + a1_im * a1_im)
              + $sqrt(a2_re * a2_re + a2_im * a2_im) + $sqrt(a3_re * a3_re + a3_im * a3_im);
    output_noise = (b_re * b_re + b_im * b_im) * noise_cells * cells_mag + noise_out;
    nf_db = 10.0 * $log10(1.0 + noise_front + output_noise / source_noise);

    ready = loaded && !$isunknown(code) && gain_db == gain_db && nf_db == nf_db;
  end

  // cell 0's gain from T0 at a T0 amplitude, between the measured amplitudes
  function automatic real cell0_large(input real amplitude, input bit imaginary);
    int j;
    real x;
    j = 1;
    while (j < COMPRESSION_POINTS - 1 && compression_amp[j] < amplitude) j++;
    x = (amplitude - compression_amp[j-1]) / (compression_amp[j] - compression_amp[j-1]);
    if (x < 0.0) x = 0.0;
    if (x > 1.0) x = 1.0;
    if (imaginary) return compression_im[j-1] + x * (compression_im[j] - compression_im[j-1]);
    return compression_re[j-1] + x * (compression_re[j] - compression_re[j-1]);
  endfunction

  // large-signal gain in dB for an available input power: cell 0's gain at its T0 swing
  // replaces its small-signal gain, which holds where cell 0 is off (upper half of VCTRL)
  function automatic real large_gain_db(input real dbm);
    real emf, t0_amp, big_re, big_im, d_re, d_im, small_re, small_im, total_re, total_im;
    emf = $sqrt(8.0 * SOURCE_OHMS * 1e-3 * $pow(10.0, dbm / 10.0));
    t0_amp = emf * $sqrt((in_re * in_re + in_im * in_im) * (t0_re * t0_re + t0_im * t0_im));
    big_re = cell0_large(t0_amp, 0);
    big_im = cell0_large(t0_amp, 1);
    small_re = cell0_large(0.0, 0);
    small_im = cell0_large(0.0, 1);
    d_re = t0_re * (big_re - small_re) - t0_im * (big_im - small_im);
    d_im = t0_re * (big_im - small_im) + t0_im * (big_re - small_re);
    total_re = gain_re + b_re * d_re - b_im * d_im;
    total_im = gain_im + b_re * d_im + b_im * d_re;
    return 10.0 * $log10(total_re * total_re + total_im * total_im);
  endfunction

  // input 1 dB compression point in dBm, either way, on a 0.05 dB grid up to +10 dBm
  function automatic real input_p1db();
    real reference, moved, last_moved, dbm;
    reference = large_gain_db(-40.0);
    last_moved = 0.0;
    for (dbm = -40.0; dbm <= 10.0; dbm += 0.05) begin
      moved = large_gain_db(dbm) - reference;
      if (moved < 0.0) moved = -moved;
      if (moved >= 1.0) return dbm - 0.05 * (moved - 1.0) / (moved - last_moved);
      last_moved = moved;
    end
    return 10.0;
  endfunction
endmodule
