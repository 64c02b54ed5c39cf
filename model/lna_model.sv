// lna_model: real-number model of the LNA, its detector and the test mux, sampled at ts
`timescale 1ps / 1fs
module lna_model #(
    // defaults: the model bench at tt_27C_1v20
    // gain and band, high gain
    parameter real GAIN_DB         = 18.04,   // peak voltage gain, rfout over the rfin pin
    parameter real F0_HZ           = 2.356e9, // centre of the band
    parameter real Q_LOADED        = 4.13,    // f0 over the -3 dB bandwidth
    parameter real TANK_OVER_OUT   = 1.082,   // tank amplitude over rfout amplitude at 2.44 GHz
    parameter real PIN_OVER_MATCHED = 0.803,  // |1 + S11| at 2.44 GHz, the pin over half the source's EMF
    // compression: i = a1*(v + a3*v^3) ahead of the bandpass, v at the pin
    parameter real A3_PER_V2       = -8.19,   // from IM3, which sees the AM-PM
    parameter real NF_DB           = 2.32,
    // bypass, the same equations
    parameter real GAIN_BYPASS_DB  = -1.32,
    parameter real F0_BYPASS_HZ    = 2.4e9,
    parameter real Q_BYPASS        = 3.65,
    parameter real TANK_OVER_OUT_BYPASS = 1.082,
    parameter real PIN_OVER_MATCHED_BYPASS = 0.912,
    parameter real A3_BYPASS_PER_V2 = -0.214,
    parameter real NF_BYPASS_DB    = 10.21,
    // mode changes: first-order, from the step and wake benches at typical (0.049 us to within 0.5 dB
    // after bypass falls, about 5 time constants, and 0.35 us after en rises, about 2.9)
    parameter real TAU_STEP_S      = 10e-9,
    parameter real TAU_WAKE_S      = 122e-9,
    // noise
    parameter real RS_OHM          = 50.0,
    parameter int  NOISE_SEED      = 1,
    parameter bit  NOISE_ON        = 1'b1,
    // detector law: vdet = offset + k * A_tank^2
    parameter real DET_OFFSET_V    = 0.236,
    parameter real DET_K_PER_V2    = -1.09,
    parameter real DET_TAU_S       = 20e-9,
    // mirror gate and test mux into the pad
    parameter real VBMON_V         = 0.758,
    parameter real R_BIAS_OHM      = 10e3,    // Ron of the vbmon gate plus 1/gm of the mirror diode
    parameter real R_DET_OHM       = 1.5e3,   // follower output plus Ron of the vdet gate
    parameter real C_PAD_F         = 5e-12,
    parameter real R_PAD_OHM       = 10e6,
    // sampling
    parameter real TS_S            = 25e-12
) (
    input  real  rfin,       // half the EMF of the 50 ohm source, the pin's voltage when matched
    input  logic en,
    input  logic bypass,
    input  logic det_en,
    input  logic sel_bias,
    input  logic sel_det,
    output real  rfout,
    output real  tank,
    output real  dcout
);

  localparam real PI    = 3.14159265358979;
  localparam real K_T0  = 1.380649e-23 * 290.0;
  localparam real TS_PS = TS_S * 1e12;

  integer seed = NOISE_SEED;
  real noise, i, envelope, vdet, awake, in_bypass;
  real high_gain_out, bypass_out;
  bit  started = 1'b0;

  function automatic real gaussian();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // input noise at half the EMF: (F - 1) k T0 Rs per Hz, over fs/2
  localparam real SIGMA_V = $sqrt((10.0 ** (NF_DB / 10.0) - 1.0) * K_T0 * RS_OHM / (2.0 * TS_S));
  localparam real SIGMA_BYPASS_V = $sqrt((10.0 ** (NF_BYPASS_DB / 10.0) - 1.0) * K_T0 * RS_OHM / (2.0 * TS_S));

  // bandpass H(s) = (w0/Q) s / (s^2 + (w0/Q) s + w0^2), peak 1 at f0, bilinear with prewarp at f0
  localparam real W0  = 2.0 * PI * F0_HZ;
  localparam real KB  = W0 / $tan(W0 * TS_S / 2.0);
  localparam real DEN = KB * KB + W0 * KB / Q_LOADED + W0 * W0;
  localparam real B0  = W0 * KB / Q_LOADED / DEN;
  localparam real AC1 = 2.0 * (W0 * W0 - KB * KB) / DEN;
  localparam real AC2 = (KB * KB - W0 * KB / Q_LOADED + W0 * W0) / DEN;

  // the same for bypass
  localparam real W0_BYPASS  = 2.0 * PI * F0_BYPASS_HZ;
  localparam real KB_BYPASS  = W0_BYPASS / $tan(W0_BYPASS * TS_S / 2.0);
  localparam real DEN_BYPASS = KB_BYPASS * KB_BYPASS + W0_BYPASS * KB_BYPASS / Q_BYPASS + W0_BYPASS * W0_BYPASS;
  localparam real B0_BYPASS  = W0_BYPASS * KB_BYPASS / Q_BYPASS / DEN_BYPASS;
  localparam real AC1_BYPASS = 2.0 * (W0_BYPASS * W0_BYPASS - KB_BYPASS * KB_BYPASS) / DEN_BYPASS;
  localparam real AC2_BYPASS = (KB_BYPASS * KB_BYPASS - W0_BYPASS * KB_BYPASS / Q_BYPASS
                                + W0_BYPASS * W0_BYPASS) / DEN_BYPASS;

  real i1, i2, y1, y2, ib1, ib2, yb1, yb2;

  // i = a1*(v + a3*v^3) at the pin v = |1 + S11| * (rfin + noise)
  function automatic real cubic(input real x, input real pin_over_matched, input real gain_db, input real a3);
    real v;
    v = pin_over_matched * x;
    return 10.0 ** (gain_db / 20.0) * (v + a3 * v * v * v);
  endfunction

  initial begin
    i1 = 0.0;
    i2 = 0.0;
    y1 = 0.0;
    y2 = 0.0;
    ib1 = 0.0;
    ib2 = 0.0;
    yb1 = 0.0;
    yb2 = 0.0;
    envelope = 0.0;
    awake = 0.0;
    in_bypass = 0.0;
    rfout = 0.0;
    tank  = 0.0;
    dcout = 0.0;
    vdet  = 0.0;
  end

  always #(TS_PS) begin
    // modes: power-down is at once, wake-up and bypass's edges settle as the transistors do. The first
    // sample starts settled in the mode it finds, so that a bench need not wait out a wake-up at time 0.
    if (!started) begin
      awake = en === 1'b1 ? 1.0 : 0.0;
      in_bypass = bypass === 1'b1 ? 1.0 : 0.0;
      started = 1'b1;
    end
    if (en !== 1'b1) awake = 0.0;
    else awake = awake + (1.0 - awake) * TS_S / TAU_WAKE_S;
    in_bypass = in_bypass + ((bypass === 1'b1 ? 1.0 : 0.0) - in_bypass) * TS_S / TAU_STEP_S;

    // both paths run, so that an edge finds their filters in state
    noise = NOISE_ON ? gaussian() : 0.0;
    i = cubic(rfin + SIGMA_V * noise, PIN_OVER_MATCHED, GAIN_DB, A3_PER_V2);
    high_gain_out = B0 * (i - i2) - AC1 * y1 - AC2 * y2;
    i2 = i1;
    i1 = i;
    y2 = y1;
    y1 = high_gain_out;

    i = cubic(rfin + SIGMA_BYPASS_V * noise, PIN_OVER_MATCHED_BYPASS, GAIN_BYPASS_DB, A3_BYPASS_PER_V2);
    bypass_out = B0_BYPASS * (i - ib2) - AC1_BYPASS * yb1 - AC2_BYPASS * yb2;
    ib2 = ib1;
    ib1 = i;
    yb2 = yb1;
    yb1 = bypass_out;
    rfout = awake * ((1.0 - in_bypass) * high_gain_out + in_bypass * bypass_out);
    tank = awake * ((1.0 - in_bypass) * TANK_OVER_OUT * high_gain_out
                    + in_bypass * TANK_OVER_OUT_BYPASS * bypass_out);

    // detector: the mean of 2 tank^2 is A^2; en low forces det_en and the selects low
    envelope = envelope + (2.0 * tank * tank - envelope) * TS_S / DET_TAU_S;
    vdet = (en === 1'b1 && det_en) ? DET_OFFSET_V + DET_K_PER_V2 * envelope : 0.0;

    // pad: charged through the closed gate, discharged by the tester's load
    if (en === 1'b1 && sel_bias)
      dcout = dcout + ((VBMON_V - dcout) / R_BIAS_OHM - dcout / R_PAD_OHM) * TS_S / C_PAD_F;
    else if (en === 1'b1 && sel_det)
      dcout = dcout + ((vdet - dcout) / R_DET_OHM - dcout / R_PAD_OHM) * TS_S / C_PAD_F;
    else
      dcout = dcout - dcout / R_PAD_OHM * TS_S / C_PAD_F;
  end

endmodule
