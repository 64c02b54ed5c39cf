mux: lna_mux alone - Ron at vdet's and vbmon's levels, off leakage, and BIAS -> ZERO settling at dcout (review R2, R3)
* Three copies of the mux: Xon for Ron and leakage at an operating point, X100 into a 100 pF tester
* and X5 into the 5 pF pad, each with its own select buffers.
.include $ROOT/design/lna_afe.spice

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* static copy
Vsa_s sa_s_in 0 0
Vsb_s sb_s_in 0 0
Xbsa_s sa_s sa_s_in vdd 0 sg13g2_buf_1
Xbsb_s sb_s sb_s_in vdd 0 sg13g2_buf_1
Va_s a_s 0 0.6
Vb_s b_s 0 0.2
Vo_s out_s 0 0
Xon a_s b_s sa_s sb_s out_s vdd 0 lna_mux

* transient copies, BIAS to ZERO
* a and b at vbmon- and vdet-like levels through the follower's 1 kOhm, one dead clock between states
Vsa sa_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vsb sb_in 0 pwl(0 0 200n 0 200.1n {vdd})
Va a_src 0 0.6
Vb b_src 0 0.2
Xbsa1 sa1 sa_in vdd 0 sg13g2_buf_1
Xbsb1 sb1 sb_in vdd 0 sg13g2_buf_1
Xbsa2 sa2 sa_in vdd 0 sg13g2_buf_1
Xbsb2 sb2 sb_in vdd 0 sg13g2_buf_1
Ra1 a_src a1 1k
Rb1 b_src b1 1k
Ra2 a_src a2 1k
Rb2 b_src b2 1k
X100 a1 b1 sa1 sb1 out100 vdd 0 lna_mux
X5   a2 b2 sa2 sb2 out5   vdd 0 lna_mux
* tester and pad loads
C100 out100 0 100p
R100 out100 0 10meg
C5 out5 0 5p
R5 out5 0 10meg

.control
set num_threads=1
save all
* ron_vdet_kohm: worst over b = 0.10, 0.20, 0.30 V (vdet's window) of 5 mV / I, sel_b high, out forced 5 mV below b
* ron_vbmon_kohm: worst over a = 0.5 to 0.9 V in 0.1 V steps of 5 mV / I, sel_a high, out forced 5 mV below a
* ioff_na: worst |I(out)| with both selects low, out forced to 0 and to vdd; (a, b) at (0.5, 0.1) V,
* (0.9, 0.3) V and (0.9, 1.0) V (vdet floats near 1 V with the detector off)
op
let vsup = v(vsup)
set vsup = "$&vsup"
* shell variables keep the worst values across the op plots
set ron_vdet = 0
alter Vsb_s dc = $vsup
alter Vsa_s dc = 0
foreach vl 0.1 0.2 0.3
  alter Vb_s dc = $vl
  alter Vo_s dc = $vl - 0.005
  op
  let r = 0.005 / abs(i(Vo_s)) / 1000
  echo "* level $vl ron $&r"
  if r > $ron_vdet
    set ron_vdet = "$&r"
  end
end
set ron_vbmon = 0
alter Vsb_s dc = 0
alter Vsa_s dc = $vsup
foreach vl 0.5 0.6 0.7 0.8 0.9
  alter Va_s dc = $vl
  alter Vo_s dc = $vl - 0.005
  op
  let r = 0.005 / abs(i(Vo_s)) / 1000
  echo "* level $vl ron $&r"
  if r > $ron_vbmon
    set ron_vbmon = "$&r"
  end
end
set ioff = 0
alter Vsa_s dc = 0
alter Vsb_s dc = 0
foreach k 1 2 3
  let va = 0.9
  let vb = 1.0
  if $k eq 1
    let va = 0.5
    let vb = 0.1
  end
  if $k eq 2
    let vb = 0.3
  end
  set vaa = "$&va"
  set vbb = "$&vb"
  alter Va_s dc = $vaa
  alter Vb_s dc = $vbb
  foreach vo 0 1
    alter Vo_s dc = $vo * $vsup
    op
    let il = abs(i(Vo_s)) * 1e9
    echo "* leak a $vaa b $vbb out $vo*vdd: $&il nA"
    if il > $ioff
      set ioff = "$&il"
    end
  end
end
echo "ron_vdet_kohm = $ron_vdet"
echo "ron_vbmon_kohm = $ron_vbmon"
echo "ioff_na = $ioff"

* settle_100p_us / settle_5p_us: time from sel_b crossing vdd/2 (rising) until out stays within 0.1 mV
* of its final value (the value at the end of the 10 us run), with the previous state's charge on the load
tran 0.5n 10u 0 2n
let vhalf = vsup / 2
meas tran tsel when v(sb1)=vhalf rise=1
let e100 = abs(v(out100) - v(out100)[length(v(out100)) - 1])
let e5 = abs(v(out5) - v(out5)[length(v(out5)) - 1])
meas tran t100 when e100=1e-4 fall=last
meas tran t5 when e5=1e-4 fall=last
let settle_100p_us = (t100 - tsel) * 1e6
let settle_5p_us = (t5 - tsel) * 1e6
echo "settle_100p_us = $&settle_100p_us"
echo "settle_5p_us = $&settle_5p_us"
.endc
.end
