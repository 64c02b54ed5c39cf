// lna_model: real-number model of the LNA, its detector and the test mux, sampled at ts
`timescale 1ps / 1fs
module lna_model #(
    // defaults: the model bench at tt_27C_1v20
    // gain and band
    parameter real GAIN_DB         = 17.89,   // peak voltage gain, rfout over the matched rfin pin
    parameter real F0_HZ           = 2.400e9, // centre of the band
    parameter real Q_LOADED        = 4.03,    // f0 over the -3 dB bandwidth
    parameter real TANK_OVER_OUT   = 1.082,   // tank amplitude over rfout amplitude at 2.44 GHz
    // compression: i = a1*(x + a3*x^3) ahead of the bandpass, x at the pin
    parameter real A3_PER_V2       = -4.05,
    // noise
    parameter real NF_DB           = 2.16,
    parameter real RS_OHM          = 50.0,
    parameter int  NOISE_SEED      = 1,
    parameter bit  NOISE_ON        = 1'b1,
    // detector law: vdet = offset + k * A_tank^2
    parameter real DET_OFFSET_V    = 0.251,
    parameter real DET_K_PER_V2    = -5.68,
    parameter real DET_TAU_S       = 20e-9,
    // mirror gate and test mux into the pad
    parameter real VBMON_V         = 0.764,
    parameter real R_BIAS_OHM      = 10e3,    // Ron of the vbmon gate plus 1/gm of the mirror diode
    parameter real R_DET_OHM       = 1.5e3,   // follower output plus Ron of the vdet gate
    parameter real C_PAD_F         = 5e-12,
    parameter real R_PAD_OHM       = 10e6,
    // sampling
    parameter real TS_S            = 25e-12
) (
    input  real  rfin,       // V at the matched pin
    input  logic det_en,
    input  logic sel_bias,
    input  logic sel_det,
    output real  rfout,
    output real  tank,
    output real  dcout
);

  localparam real PI    = 3.14159265358979;
  localparam real K_T0  = 1.380649e-23 * 290.0;
  localparam real A1    = 10.0 ** (GAIN_DB / 20.0);
  localparam real TS_PS = TS_S * 1e12;

  // bandpass H(s) = (w0/Q) s / (s^2 + (w0/Q) s + w0^2), peak 1 at f0, bilinear with prewarp at f0
  localparam real W0  = 2.0 * PI * F0_HZ;
  localparam real KB  = W0 / $tan(W0 * TS_S / 2.0);
  localparam real DEN = KB * KB + W0 * KB / Q_LOADED + W0 * W0;
  localparam real B0  = W0 * KB / Q_LOADED / DEN;
  localparam real AC1 = 2.0 * (W0 * W0 - KB * KB) / DEN;
  localparam real AC2 = (KB * KB - W0 * KB / Q_LOADED + W0 * W0) / DEN;

  // input noise at the matched pin: (F - 1) k T0 Rs per Hz, over fs/2
  localparam real SIGMA_V = $sqrt((10.0 ** (NF_DB / 10.0) - 1.0) * K_T0 * RS_OHM / (2.0 * TS_S));

  integer seed = NOISE_SEED;
  real x, i, i1, i2, y1, y2, envelope, vdet;

  function automatic real gaussian();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  initial begin
    i1 = 0.0;
    i2 = 0.0;
    y1 = 0.0;
    y2 = 0.0;
    envelope = 0.0;
    rfout = 0.0;
    tank  = 0.0;
    dcout = 0.0;
    vdet  = 0.0;
  end

  always #(TS_PS) begin
    // amplifier
    x = rfin + (NOISE_ON ? SIGMA_V * gaussian() : 0.0);
    i = A1 * x + A1 * A3_PER_V2 * x * x * x;
    rfout = B0 * (i - i2) - AC1 * y1 - AC2 * y2;
    i2 = i1;
    i1 = i;
    y2 = y1;
    y1 = rfout;
    tank = TANK_OVER_OUT * rfout;

    // detector: the mean of 2 tank^2 is A^2
    envelope = envelope + (2.0 * tank * tank - envelope) * TS_S / DET_TAU_S;
    vdet = det_en ? DET_OFFSET_V + DET_K_PER_V2 * envelope : 0.0;

    // pad: charged through the closed gate, discharged by the tester's load
    if (sel_bias)
      dcout = dcout + ((VBMON_V - dcout) / R_BIAS_OHM - dcout / R_PAD_OHM) * TS_S / C_PAD_F;
    else if (sel_det)
      dcout = dcout + ((vdet - dcout) / R_DET_OHM - dcout / R_PAD_OHM) * TS_S / C_PAD_F;
    else
      dcout = dcout - dcout / R_PAD_OHM * TS_S / C_PAD_F;
  end

endmodule
