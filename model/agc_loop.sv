// the tuner's AGC loop around noon_ladder_model: a detector at the mixer input
// (OUTP - OUTN) drives an integrator, which sets VCTRL through the tuner's 1 kohm output.
//
// Constants and their source. "A Digital Terrestrial Television 1-segment Tuner for Mobile
// Appliances" (section 4, Tuner IC) detects the level at the mixer and feeds it back to the
// variable-gain LNA so that it never exceeds a fixed value, because a blocker passes the
// mixer at the wanted signal's gain until the channel filter. Its section 2 names the
// detector and integrator that set Vctrl. Section 1.2 (Linearity) puts a blocker of up to
// -30 dBm at the tuner's input, and section 1.4 (Gain) the wanted signal between -96 and
// -20 dBm. Neither reference gives a detector or integrator figure, so these are derived:
//   TARGET_DBM -47: the largest wanted signal (-20 dBm) at the specification's lowest
//     gain (-27 dB at VCTRL_MAX), so that every wanted level stays within the loop's reach.
//   DETECTOR_TAU_S 2 us: the article's detector sees the wanted signal at the 500 kHz IF
//     (section 1.1), and its rectified output has a 1 MHz line that 2 us attenuates 12.6 times.
//   INTEGRATOR_RATE 1412 V/s per dB: a loop time constant of 10 us at the law's nominal
//     slope (51 dB over 0.40 VDD at 1.8 V), five detector time constants, so the loop is
//     damped (damping factor 1.1 at the nominal slope, 0.8 where the slope is twice that).
// The mixer is not part of the model, so the detector reads its input. The mixer's
// conversion gain would only move the target.
//
// Levels are in dBm into 50 ohm at RFIN and at the mixer input alike, so the model's voltage
// gain adds to the level at RFIN.

`timescale 1ns / 1ps

// logarithmic detector: the level of the differential output in dBm, through one pole
module agc_detector #(
  parameter real TAU_S = 2.0e-6,
  parameter real STEP_S = 20.0e-9,
  parameter real FLOOR_DBM = -90.0
) (
  input  logic tick,
  input  real  mean_square,   // V^2
  output real  level_dbm
);
  localparam real LEVEL_OHMS = 50.0;
  localparam real ALPHA = 1.0 - $exp(-STEP_S / TAU_S);

  real reading;

  initial level_dbm = FLOOR_DBM;

  always @(posedge tick) begin
    reading = FLOOR_DBM;
    if (mean_square > 0.0) reading = 10.0 * $log10(mean_square / LEVEL_OHMS / 1.0e-3);
    if (reading < FLOOR_DBM) reading = FLOOR_DBM;
    level_dbm <= level_dbm + ALPHA * (reading - level_dbm);
  end
endmodule

// integrates the level above the target into VCTRL; the output stays between the rails
module agc_integrator #(
  parameter real RATE = 1412.0,   // V/s per dB
  parameter real STEP_S = 20.0e-9,
  parameter real START_V = 0.0
) (
  input  logic tick,
  input  real  level_dbm,
  input  real  target_dbm,
  input  real  vdd,
  output real  vout
);
  real next;

  initial vout = START_V;

  always @(posedge tick) begin
    next = vout + RATE * STEP_S * (level_dbm - target_dbm);
    if (next < 0.0) next = 0.0;
    if (next > vdd) next = vdd;
    vout <= next;
  end
endmodule

// +params=FILE for the model, +code=N for the trim, +corner=NAME labels the result line
module agc_loop_tb;
  import noon_params::value;

  localparam real SOURCE_OHMS = 50.0;
  localparam real BLOCKER_DBM = -30.0;
  localparam real WANTED_DBM = -80.0;   // 50 dB under the blocker
  localparam real TARGET_DBM = -47.0;
  localparam real DETECTOR_TAU_S = 2.0e-6;
  localparam real INTEGRATOR_RATE = 1412.0;
  localparam real SETTLED_DB = 1.0;

  // the integrator starts discharged, as after power-up and wherever the level has stayed
  // below the target, so it must first climb to 0.40 VDD before the gain moves
  localparam real VCTRL_START = 0.0;

  // the VCTRL pin: the bench's control source (1 kohm, 0.5 pF), and the control attenuator
  // (25 res_high_po units, about 243 kohm) to the divider's 0.62 VDD tap (about 17 kohm)
  localparam real OUTPUT_OHMS = 1.0e3;
  localparam real PIN_FARADS = 0.5e-12;
  localparam real LOAD_OHMS = 260.0e3;
  localparam real LOAD_TAP = 0.62;

  localparam real STEP_S = 20.0e-9;
  localparam int STEPS = 15000;
  localparam int HOLD_STEPS = 5000;

  logic tick = 0;
  logic [2:0] code;
  real vctrl, gain_re, gain_im, gain_db, nf_db;
  logic ready;
  real mean_square, level_dbm, vout, vdd;

  noon_ladder_model lna (.vctrl(vctrl), .code(code), .gain_re(gain_re), .gain_im(gain_im),
                         .gain_db(gain_db), .nf_db(nf_db), .ready(ready));
  agc_detector #(.TAU_S(DETECTOR_TAU_S), .STEP_S(STEP_S)) detector (
    .tick(tick), .mean_square(mean_square), .level_dbm(level_dbm));
  agc_integrator #(.RATE(INTEGRATOR_RATE), .STEP_S(STEP_S), .START_V(VCTRL_START)) integrator (
    .tick(tick), .level_dbm(level_dbm), .target_dbm(TARGET_DBM), .vdd(vdd), .vout(vout));

  // amplitude at OUTP - OUTN of a tone of available power dbm for a gain in dB
  real rfin_over_emf;

  function automatic real output_amplitude(input real dbm, input real gain);
    return $pow(10.0, gain / 20.0) * rfin_over_emf * $sqrt(8.0 * SOURCE_OHMS * 1.0e-3 * $pow(10.0, dbm / 10.0));
  endfunction

  // both tones at the mixer input, the blocker at the model's large-signal gain; they beat
  // 3 MHz or more apart, far above the detector's pole, so their mean squares add
  real blocker_gain, output_dbm;

  task automatic mixer_input();
    blocker_gain = lna.large_gain_db(BLOCKER_DBM);
    mean_square = 0.5 * (output_amplitude(BLOCKER_DBM, blocker_gain) ** 2 + output_amplitude(WANTED_DBM, gain_db) ** 2);
    output_dbm = 10.0 * $log10(mean_square / SOURCE_OHMS / 1.0e-3);
  endtask

  string corner;
  int code_number, last_outside;
  real pin_dc, pin_alpha;
  bit settled;

  initial begin
    if (!$value$plusargs("corner=%s", corner)) corner = "none";
    if (!$value$plusargs("code=%d", code_number)) $fatal(1, "agc: no +code=N given");
    if (code_number < 0 || code_number > 7) $fatal(1, "agc: code %0d is outside 0 to 7", code_number);
    code = code_number[2:0];
    vdd = value("vdd");
    rfin_over_emf = $sqrt(value("rfin_over_emf_re") ** 2 + value("rfin_over_emf_im") ** 2);
    pin_alpha = 1.0 - $exp(-STEP_S * (1.0 / OUTPUT_OHMS + 1.0 / LOAD_OHMS) / PIN_FARADS);
    vctrl = VCTRL_START;
    #1;
    if (!ready) $fatal(1, "agc: the model is not ready at corner %s code %0d", corner, code_number);

    // a level that is not a number counts as outside the band
    last_outside = 0;
    for (int step = 1; step <= STEPS; step++) begin
      mixer_input();
      if (!(output_dbm <= TARGET_DBM + SETTLED_DB && output_dbm >= TARGET_DBM - SETTLED_DB)) last_outside = step;

      tick = 1;
      #(STEP_S * 1.0e9 / 2.0);
      tick = 0;

      // the pin behind 1 kohm
      pin_dc = (vout * LOAD_OHMS + LOAD_TAP * vdd * OUTPUT_OHMS) / (OUTPUT_OHMS + LOAD_OHMS);
      vctrl = vctrl + pin_alpha * (pin_dc - vctrl);
      #(STEP_S * 1.0e9 / 2.0);
    end

    mixer_input();
    settled = last_outside < STEPS - HOLD_STEPS;
    if (settled)
      $display("agc corner=%s code=%0d settled=1 settling_us=%.2f final_vctrl_v=%.4f final_gain_db=%.2f output_dbm=%.2f",
               corner, code_number, last_outside * STEP_S * 1.0e6, vctrl, gain_db, output_dbm);
    else begin
      $display("agc corner=%s code=%0d settled=0 settling_us=none final_vctrl_v=%.4f final_gain_db=%.2f output_dbm=%.2f",
               corner, code_number, vctrl, gain_db, output_dbm);
      $fatal(1, "agc: corner %s code %0d was outside %.1f dB of %.1f dBm at %.2f us, within the last %.0f us of the run",
             corner, code_number, SETTLED_DB, TARGET_DBM, last_outside * STEP_S * 1.0e6, HOLD_STEPS * STEP_S * 1.0e6);
    end
    $finish(0);
  end
endmodule
