prairie-lna chain bench: the whole chain from power-up, tone gain, the test states stepped by the sequencer and power-down (rows chain_typical, chain)
* device under test behind the chip's pad
.include $ROOT/design/lna_afe.spice
.include $ROOT/benches/rf_pad.spice
Xdut rfin rfout dcout iref en bypass det_en sel_bias sel_det vdd vss lna_afe
Xpad rfin vdd vss rf_pad

* The tone runs from 900 to 1000 ns in mission mode, after M1's gate has settled through Riso and Cb
* (110 ns). test_en rises at 1075 ns and the sequencer enters BIAS three clocks later; each step strobe
* is held four clocks and moves the state three clocks after it rises. The tone comes back 10 ns after
* SIGNAL is entered (4100 ns). The SIGNAL reading ends at 4510 ns, en falls at 4520 ns with test_en still
* high, and the run ends 360 ns into power-down.
.param pin_dbm=-30
.param asrc='2*sqrt(2*50*1e-3*10**(pin_dbm/10))'
* -30 dBm tone behind 50 ohm
Bsrc src 0 V = asrc*sin(2*pi*2.44e9*time)*(u(time-900n)*u(1000n-time) + u(time-4110n))
Rs src rfin 50

* tester and radio controller: 10 MHz clock, power-on reset, test_en, two step strobes, en with the
* supply and low at the end, bypass low, through kit cells on a supply of their own, so that vdd
* carries the macro alone
Vclk c_clk 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
Vrst c_rst 0 pwl(0 0 400n 0 400.1n {vdd})
Vten c_ten 0 pwl(0 0 1075n 0 1075.1n {vdd})
Vstp c_stp 0 pwl(0 0 2475n 0 2475.1n {vdd} 2875n {vdd} 2875.1n 0 3875n 0 3875.1n {vdd} 4275n {vdd} 4275.1n 0)
Ven  c_en  0 pwl(0 0 200n {vdd} 4520n {vdd} 4520.1n 0)
Xbclk clk     c_clk vctl vss sg13g2_buf_1
Xbrst rst_n   c_rst vctl vss sg13g2_buf_1
Xbten test_en c_ten vctl vss sg13g2_buf_1
Xbstp step    c_stp vctl vss sg13g2_buf_1
Xben  en      c_en  vctl vss sg13g2_buf_1
Xbby  bypass  0     vctl vss sg13g2_buf_1

* sequencer: the synthesised netlist in Icarus (make cosim), bridge delays of 100 ps in place of 1 ns
Aadc [clk rst_n test_en en step] [d_clk d_rst_n d_test_en d_en d_step] adc
Aseq [d_clk d_rst_n d_test_en d_en d_step] [d_det_en d_sel_bias d_sel_det d_state1 d_state0] seq
Adac [d_det_en d_sel_bias d_sel_det d_state1 d_state0] [q_det_en q_sel_bias q_sel_det state1 state0] dac
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/lna_seq_cosim.vvp"] delay=100p
.model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Xbdet det_en   q_det_en   vctl vss sg13g2_buf_1
Xbsb  sel_bias q_sel_bias vctl vss sg13g2_buf_1
Xbsd  sel_det  q_sel_det  vctl vss sg13g2_buf_1

* mixer and pad loads
Cl rfout 0 150f
Rl rfout 0 2k
Cpad dcout 0 5p
Rpad dcout 0 10Meg
* The tester forces 2 uA into dcout from 4580 ns, 60 ns into power-down, to the end of the run.
Iprb 0 dcout pwl(0 0 4580n 0 4580.1n 2u)

* supplies, ramped
Vsup vsup 0 pwl(0 0 200n {vdd})
Rsup vsup vdd 1
Vctl vctl 0 pwl(0 0 200n {vdd})
* The reference is switched off with en, as the radio's is. An ideal source left on would drive the
* opened pin above vdd through the series pMOS's junction.
Iref vdd iref pwl(0 0 200n 100u 4520n 100u 4520.1n 0)
Rref vdd iref 1Meg
Vss vss 0 0

.control
set num_threads=1
save rfin rfout dcout xdut.vbmon xdut.tank vdd sel_bias sel_det state1 state0 i(vsup)
* trtol is left at its default: with the XSPICE bridges in the deck, 1, 3.5 and 7 gave the same steps
tran 1n 4880n 0 1n uic
* fundamental over the 40 periods before 999 ns
let tw = 40/2.44e9
let t2 = 999n
let t1 = t2 - tw
let ci = v(rfin)*cos(2*pi*2.44e9*time)
let si = v(rfin)*sin(2*pi*2.44e9*time)
let co = v(rfout)*cos(2*pi*2.44e9*time)
let so = v(rfout)*sin(2*pi*2.44e9*time)
let ct = v(xdut.tank)*cos(2*pi*2.44e9*time)
let st = v(xdut.tank)*sin(2*pi*2.44e9*time)
meas tran ici integ ci from=$&t1 to=$&t2
meas tran isi integ si from=$&t1 to=$&t2
meas tran ico integ co from=$&t1 to=$&t2
meas tran iso integ so from=$&t1 to=$&t2
meas tran ict integ ct from=$&t1 to=$&t2
meas tran ist integ st from=$&t1 to=$&t2
let a_in   = 2/tw*sqrt(ici^2 + isi^2)
let a_out  = 2/tw*sqrt(ico^2 + iso^2)
let a_tank = 2/tw*sqrt(ict^2 + ist^2)
* dwells from the mux closing: 1.2 us BIAS, 1.2 us ZERO; SIGNAL 0.4 us from the tone
meas tran v_supply avg v(vdd) from=800n to=1000n
let half = v_supply/2
meas tran t_bias_on when v(sel_bias)=$&half rise=1
meas tran t_det_on when v(sel_det)=$&half rise=1
let t_bias = t_bias_on + 1.2u
let t_zero = t_det_on + 1.2u
let t_sig = 4510n
* readings, the mean over the last 10 ns of each dwell
let t_bias0 = t_bias - 10n
let t_zero0 = t_zero - 10n
let t_sig0 = t_sig - 10n
meas tran v_idle  max v(dcout) from=300n to=1000n
meas tran v_bias  avg v(dcout) from=$&t_bias0 to=$&t_bias
meas tran v_vbmon avg v(xdut.vbmon) from=$&t_bias0 to=$&t_bias
meas tran v_zero  avg v(dcout) from=$&t_zero0 to=$&t_zero
meas tran v_sig   avg v(dcout) from=$&t_sig0 to=$&t_sig
* state[1:0] read back at the end of each reading
meas tran s1_bias find v(state1) at=$&t_bias
meas tran s0_bias find v(state0) at=$&t_bias
meas tran s1_zero find v(state1) at=$&t_zero
meas tran s0_zero find v(state0) at=$&t_zero
meas tran s1_sig  find v(state1) at=$&t_sig
meas tran s0_sig  find v(state0) at=$&t_sig
* power-down, en low from 4520 ns to the end
let t_pd = 4880n
let t_pd0 = t_pd - 100n
meas tran v_pd find v(dcout) at=$&t_pd
meas tran i_pd avg i(vsup) from=$&t_pd0 to=$&t_pd
meas tran s1_pd find v(state1) at=$&t_pd
meas tran s0_pd find v(state0) at=$&t_pd
* test states
* idle_dcout_mv: the highest dcout in mission mode. Undriven, it keeps what the pass gates leave on the
* pad during the supply ramp (up to 20 mV at ss_m40C_1v08). A closed gate would pull it to vdet
* (0.16 V or more) or vbmon (0.7 V or more).
let idle_dcout_mv = 1e3*abs(v_idle)
* bias_err_mv: |dcout - vbmon| in BIAS
let bias_err_mv = 1e3*abs(v_bias - v_vbmon)
* zeroed_mv: V(ZERO) - V(SIGNAL) at -30 dBm, positive because dcout falls with input power
let zeroed_mv = 1e3*(v_zero - v_sig)
* law_ratio: the zeroed reading over k*A_tank^2, with the tank's amplitude in mission mode and k = 1.27 /V,
* the weak-inversion law at typical (this bench, 6.1 mV at -30 dBm). k fell from 6 /V when the detector
* moved to weak inversion behind a 0.145 gate divider. A ratio outside 0.25 to 4 is a dead, stuck or
* swapped state.
let law_ratio = zeroed_mv/(1e3*1.27*a_tank^2)
* state_at_bias, state_at_zero, state_at_signal: state[1:0] at each reading, 1, 2 and 3 when right
let state_at_bias = 2*(s1_bias gt half) + (s0_bias gt half)
let state_at_zero = 2*(s1_zero gt half) + (s0_zero gt half)
let state_at_signal = 2*(s1_sig gt half) + (s0_sig gt half)
* pd_dcout_mv: dcout at the end of power-down less the SIGNAL reading. The floating pad integrates the
* tester's 2 uA on its 5 pF, 120 mV in 300 ns. A gate left closed would hold dcout within 50 mV of its
* source instead: vbmon pulled to vss (a fall), vdet with the detector off (a rise past 0.5 V), or vdet
* with the detector on (its ZERO level, up to 70 mV above the SIGNAL reading). Without the probe a
* floating pad and a gate left closed on a live detector move alike, so the window is 90 to 150 mV.
let pd_dcout_mv = 1e3*(v_pd - v_sig)
* pd_supply_ua: mean current into vdd over the last 100 ns of power-down, the macro alone. The bound of
* 10 uA is ten times the macro's leakage budget and a tenth of the smallest current that en low turns
* off (the detector draws 130 uA when det_en is left high, the core 5.3 mA).
let pd_supply_ua = -1e6*i_pd
* state_at_pd: state[1:0] at the end of power-down, 0 (IDLE) when right
let state_at_pd = 2*(s1_pd gt half) + (s0_pd gt half)
* gain_db: V(rfout) over V(rfin) at the fundamental in mission mode, printed only when every test
* state above holds; tone_gain_db is the same figure, always printed
let gain_db = 20*log10(a_out/a_in)
echo "idle_dcout_mv = $&idle_dcout_mv"
echo "bias_err_mv = $&bias_err_mv"
echo "zeroed_mv = $&zeroed_mv"
echo "law_ratio = $&law_ratio"
echo "state_at_bias = $&state_at_bias"
echo "state_at_zero = $&state_at_zero"
echo "state_at_signal = $&state_at_signal"
echo "pd_dcout_mv = $&pd_dcout_mv"
echo "pd_supply_ua = $&pd_supply_ua"
echo "state_at_pd = $&state_at_pd"
echo "tone_gain_db = $&gain_db"
if idle_dcout_mv < 50
  if bias_err_mv < 5
    if law_ratio > 0.25
      if law_ratio < 4
        if state_at_bias = 1
          if state_at_zero = 2
            if state_at_signal = 3
              if pd_dcout_mv > 90
                if pd_dcout_mv < 150
                  if pd_supply_ua < 10
                    if state_at_pd = 0
                      echo "gain_db = $&gain_db"
                    end
                  end
                end
              end
            end
          end
        end
      end
    end
  end
end
.endc
.end
