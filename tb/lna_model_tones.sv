// lna_model_tones: one or two equal tones into lna_model, its pin and output written at every sample
`timescale 1ps / 1fs
module lna_model_tones;

  localparam real PI = 3.14159265358979;
  localparam real RS_OHM = 50.0;
  localparam real F1_HZ = 2.44e9;
  localparam real F2_HZ = 2.46e9;
  localparam int  N_SETTLE = 800;      // 20 ns at 25 ps, some 40 envelope time constants at Q = 4
  localparam int  N_RECORD = 2000;     // 50 ns: a whole number of periods of 2.42 to 2.48 GHz in 20 MHz steps

  real rfin = 0.0;
  real rfout, tank, dcout;
  logic en = 1'b1, bypass = 1'b0, det_en = 1'b0, sel_bias = 1'b0, sel_det = 1'b0;

  // Noise is off here: at -30 dBm the IM3 products lie about 70 dB below the tones, under the model's
  // own noise in a 20 MHz bin. The corner's parameters come in through lna_model_params.svh when
  // MODEL_PARAMS is defined; without it the model keeps its defaults.
  lna_model #(
`ifdef MODEL_PARAMS
      `include "lna_model_params.svh"
`endif
      .NOISE_ON(1'b0)
  ) dut (
      .rfin(rfin), .en(en), .bypass(bypass), .det_en(det_en), .sel_bias(sel_bias), .sel_det(sel_det),
      .rfout(rfout), .tank(tank), .dcout(dcout)
  );

  real pin_dbm, amplitude, ts_s, t_s;
  int tones, mode, record_fd, params_fd;
  string record_path, params_path;

  initial begin
    if (!$value$plusargs("pin_dbm=%f", pin_dbm) || !$value$plusargs("tones=%d", tones)
        || !$value$plusargs("record=%s", record_path) || !(tones == 1 || tones == 2)) begin
      $display("lna_model_tones: needs +pin_dbm=DBM +tones=1|2 +record=FILE [+bypass=0|1]");
      $fatal(1);
    end
    if ($value$plusargs("bypass=%d", mode)) bypass = (mode != 0);

    // parameters in effect, so that the caller can check what the model ran with
    if ($value$plusargs("params=%s", params_path)) begin
      params_fd = $fopen(params_path, "w");
      $fdisplay(params_fd, "GAIN_DB = %.9g", dut.GAIN_DB);
      $fdisplay(params_fd, "F0_HZ = %.9g", dut.F0_HZ);
      $fdisplay(params_fd, "Q_LOADED = %.9g", dut.Q_LOADED);
      $fdisplay(params_fd, "TANK_OVER_OUT = %.9g", dut.TANK_OVER_OUT);
      $fdisplay(params_fd, "PIN_OVER_MATCHED = %.9g", dut.PIN_OVER_MATCHED);
      $fdisplay(params_fd, "A3_PER_V2 = %.9g", dut.A3_PER_V2);
      $fdisplay(params_fd, "NF_DB = %.9g", dut.NF_DB);
      $fdisplay(params_fd, "GAIN_BYPASS_DB = %.9g", dut.GAIN_BYPASS_DB);
      $fdisplay(params_fd, "F0_BYPASS_HZ = %.9g", dut.F0_BYPASS_HZ);
      $fdisplay(params_fd, "Q_BYPASS = %.9g", dut.Q_BYPASS);
      $fdisplay(params_fd, "TANK_OVER_OUT_BYPASS = %.9g", dut.TANK_OVER_OUT_BYPASS);
      $fdisplay(params_fd, "PIN_OVER_MATCHED_BYPASS = %.9g", dut.PIN_OVER_MATCHED_BYPASS);
      $fdisplay(params_fd, "A3_BYPASS_PER_V2 = %.9g", dut.A3_BYPASS_PER_V2);
      $fdisplay(params_fd, "NF_BYPASS_DB = %.9g", dut.NF_BYPASS_DB);
      $fdisplay(params_fd, "DET_OFFSET_V = %.9g", dut.DET_OFFSET_V);
      $fdisplay(params_fd, "DET_K_PER_V2 = %.9g", dut.DET_K_PER_V2);
      $fdisplay(params_fd, "VBMON_V = %.9g", dut.VBMON_V);
      $fclose(params_fd);
    end

    // per tone, available from 50 ohm: the model's rfin is half the source's EMF
    amplitude = $sqrt(2.0 * RS_OHM * 1e-3 * 10.0 ** (pin_dbm / 10.0));
    ts_s = dut.TS_S;

    record_fd = $fopen(record_path, "w");
    if (record_fd == 0) begin
      $display("lna_model_tones: cannot write %s", record_path);
      $fatal(1);
    end
    $fdisplay(record_fd, "t_s,rfin_v,rfout_v");

    // Drive and read half a sample away from the model's clock, so that no event races it. rfout now
    // holds the model's answer to the pin value that it took at t_s.
    #(ts_s * 1e12 / 2.0);
    for (int n = 0; n < N_SETTLE + N_RECORD; n++) begin
      t_s = n * ts_s;
      if (n >= N_SETTLE)
        $fdisplay(record_fd, "%.6e,%.9e,%.9e", t_s, rfin, rfout);
      t_s = (n + 1) * ts_s;
      rfin = amplitude * ($sin(2.0 * PI * F1_HZ * t_s) + (tones == 2 ? $sin(2.0 * PI * F2_HZ * t_s) : 0.0));
      #(ts_s * 1e12);
    end

    $fclose(record_fd);
    $finish;
  end

endmodule
