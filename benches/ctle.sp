Angus CTLE, AC and step response at every code
.include blocks/ctle.sp

.param code_bit0=0 code_bit1=0 code_bit2=0 code_bit3=0 mute_level=0
.param tx_ac=1 probe_mid=0 probe_out=0

* supplies, the CTLE on its own rail
Vctle vdd_ctle 0 {vdd}
Vrest vdd 0 {vdd}

* code and mute levels
Vcode0 code0 0 {code_bit0*vdd}
Vcode1 code1 0 {code_bit1*vdd}
Vcode2 code2 0 {code_bit2*vdd}
Vcode3 code3 0 {code_bit3*vdd}
Vmute mute 0 {mute_level*vdd}

* transmitter, 20 mV differential step at the pads
Vtx_p tx_p 0 dc 0 ac {0.5*tx_ac} pwl(0 0 50p 0 65p 20m)
Vtx_n tx_n 0 dc 0 ac {-0.5*tx_ac} pwl(0 0 50p 0 65p -20m)
Rtx_p tx_p block_p 50
Rtx_n tx_n block_n 50
Cblock_p block_p pad_p 100n
Cblock_n block_n pad_n 100n
Cpad_p pad_p 0 150f
Cpad_n pad_n 0 150f

* DC drive in series with the stage 1 inputs, zero in every other analysis
* The termination holds the pads at its tap with no DC current, so the sweep
* drives stage 1 about its own input common mode.
Vdrive_diff drive_diff 0 0
Edrive_p in_p pad_p drive_diff 0 0.5
Edrive_n in_n pad_n drive_diff 0 -0.5

* input, equaliser, path DAC at code 0 and the load
Xterm pad_p pad_n vdd 0 termination
Xctle in_p in_n eq_p eq_n code0 code1 code2 code3 mute vdd_ctle 0 ctle
Xpath 0 0 0 0 0 0 0 0 eq_p eq_n vdd 0 path_dac
Xla eq_p eq_n 0 0 la_p la_n vdd 0 limiting_amp

* current probes for the net output capacitance of each stage
Iprobe_mid xctle.mid_n xctle.mid_p dc 0 ac {probe_mid}
Iprobe_out eq_n eq_p dc 0 ac {probe_out}

* passive scales as voltages, read back after a change
Vscale_res scale_res 0 {res_scale}
Vscale_cap scale_cap 0 {cap_scale}

* wire loads
Cw_pad_p pad_p 0 {0.15f*wire_scale}
Cw_pad_n pad_n 0 {0.15f*wire_scale}
Cw_eq_p eq_p 0 {0.15f*wire_scale}
Cw_eq_n eq_n 0 {0.15f*wire_scale}
Cw_la_p la_p 0 {0.15f*wire_scale}
Cw_la_n la_n 0 {0.15f*wire_scale}

* Gear integration: with the trapezoidal rule the step of code 4 stopped on 'timestep too
* small' at the mute source with doubled wire loads.
.option method=gear

* Allow 300 Newton iterations for a direct operating point. At ff_cold it needs about 140,
* and gmin stepping after the default 100 takes twice as long.
.option itl1=300

.control
set noaskquit

* bias point, current of both stages
op
let supply_ma = -i(vctle)*1000
let in_cm_v = (v(pad_p) + v(pad_n))/2
let mid_cm_v = (v(xctle.mid_p) + v(xctle.mid_n))/2
let out_cm_v = (v(eq_p) + v(eq_n))/2
echo "supply_ma = $&supply_ma"
echo "in_cm_v = $&in_cm_v"
echo "mid_cm_v = $&mid_cm_v"
echo "out_cm_v = $&out_cm_v"
let own_res = v(scale_res)
set own_passives = "$&own_res"

* stage 1 transfer against its small-signal line, stage 2 as its load
dc vdrive_diff -0.25 0.25 0.005
let vout = v(xctle.mid_p, xctle.mid_n)
let slope = (vout[51] - vout[49])/0.01
let linearity_error_pct = 100*vecmax(abs(vout - slope*v(drive_diff)))/abs(slope*0.25)
echo "linearity_error_pct = $&linearity_error_pct"

* A code counts as settled when, after a 20 mV step at the pads, the output
* stays within 2 % of its step from 750 ps after the edge to the end at 1.5 ns,
* and the step gain is within 1 dB of the AC gain at 1 MHz. A latched or
* ringing NC pair fails one or the other.
set best_peaking = -1000
set best_peaking_off = -1000
set unstable = 0
set least_net_cap = 1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4) % 2
  let bit3 = floor($code/8) % 2
  alterparam code_bit0 = $&bit0
  alterparam code_bit1 = $&bit1
  alterparam code_bit2 = $&bit2
  alterparam code_bit3 = $&bit3
  alterparam tx_ac = 1
  alterparam probe_mid = 0
  alterparam probe_out = 0
  reset

  * gain from the pads, 1 MHz and 8 GHz
  ac lin 3 1e6 8e9
  let gain = v(eq_p, eq_n)/v(pad_p, pad_n)
  let dc_db = db(gain[0])
  let peak_db = db(gain[2]) - dc_db
  echo "dc_gain_db_code$code = $&dc_db"
  echo "peak_db_code$code = $&peak_db"
  set dc_gain = "$&dc_db"
  set peak = "$&peak_db"

  * 3-dB bandwidth, where the gain falls 3 dB under its peak
  ac dec 20 1e6 300e9
  let gain_db = db(v(eq_p, eq_n)/v(pad_p, pad_n))
  let floor_db = vecmax(gain_db) - 3
  meas ac bw_hz when gain_db = floor_db fall=1
  let bw_ghz = bw_hz/1e9
  echo "bw_ghz_code$code = $&bw_ghz"

  * NC array off, the same runs
  * The bench opens every NC switch by removing its capacitor, because the code bits also
  * drive the degeneration array. The switches' own off capacitance is left out.
  alter @c.xctle.xstage1.cneg0_p[capacitance] = 1e-18
  alter @c.xctle.xstage1.cneg0_n[capacitance] = 1e-18
  alter @c.xctle.xstage1.cneg1_p[capacitance] = 1e-18
  alter @c.xctle.xstage1.cneg1_n[capacitance] = 1e-18
  alter @c.xctle.xstage1.cneg2_p[capacitance] = 1e-18
  alter @c.xctle.xstage1.cneg2_n[capacitance] = 1e-18
  alter @c.xctle.xstage1.cneg3_p[capacitance] = 1e-18
  alter @c.xctle.xstage1.cneg3_n[capacitance] = 1e-18
  alter @c.xctle.xstage2.cneg0_p[capacitance] = 1e-18
  alter @c.xctle.xstage2.cneg0_n[capacitance] = 1e-18
  alter @c.xctle.xstage2.cneg1_p[capacitance] = 1e-18
  alter @c.xctle.xstage2.cneg1_n[capacitance] = 1e-18
  alter @c.xctle.xstage2.cneg2_p[capacitance] = 1e-18
  alter @c.xctle.xstage2.cneg2_n[capacitance] = 1e-18
  alter @c.xctle.xstage2.cneg3_p[capacitance] = 1e-18
  alter @c.xctle.xstage2.cneg3_n[capacitance] = 1e-18
  ac lin 3 1e6 8e9
  let gain = v(eq_p, eq_n)/v(pad_p, pad_n)
  let peak_off_db = db(gain[2]) - db(gain[0])
  echo "peak_nc_off_db_code$code = $&peak_off_db"
  let best_off = $best_peaking_off
  if peak_off_db gt best_off
    let best_off = peak_off_db
  end
  set best_peaking_off = "$&best_off"
  ac dec 20 1e6 300e9
  let gain_db = db(v(eq_p, eq_n)/v(pad_p, pad_n))
  let floor_db = vecmax(gain_db) - 3
  meas ac bw_off_hz when gain_db = floor_db fall=1
  let bw_off_ghz = bw_off_hz/1e9
  echo "bw_nc_off_ghz_code$code = $&bw_off_ghz"

  * net output capacitance per side at 1 GHz, stage 1 then stage 2
  alterparam tx_ac = 0
  alterparam probe_mid = 1
  reset
  ac lin 1 1e9 1e9
  let cap_mid = 2*imag(1/v(xctle.mid_p, xctle.mid_n))/(2*pi*1e9)*1e15
  set net_mid = "$&cap_mid"
  alterparam probe_mid = 0
  alterparam probe_out = 1
  reset
  ac lin 1 1e9 1e9
  let cap_out = 2*imag(1/v(eq_p, eq_n))/(2*pi*1e9)*1e15
  let net_cap = $net_mid
  if cap_out lt net_cap
    let net_cap = cap_out
  end
  echo "net_cap_ff_code$code = $&net_cap"
  let least = $least_net_cap
  if net_cap lt least
    let least = net_cap
  end
  set least_net_cap = "$&least"

  * step response
  * Hold the step to 3 ps and interpolate the exit from the band between time
  * points. Settling times then lie within 0.3 ps of 1 ps steps interpolated alike.
  tran 1p 1.5n 0 3p
  let vout = v(eq_p, eq_n)
  let vpad = v(pad_p, pad_n)
  let before = time le 45e-12
  let tail = time ge 1.4e-9
  let out_start = mean(vout*before)/mean(before)
  let out_end = mean(vout*tail)/mean(tail)
  let pad_start = mean(vpad*before)/mean(before)
  let pad_end = mean(vpad*tail)/mean(tail)
  let swing = abs(out_end - out_start)

  * last exit from the 2 % band, between the time points
  let excess = abs(vout - out_end) - 0.02*swing
  let last = length(time) - 1
  let outside = vecmax(vector(length(time))*(excess gt 0))
  let settle_at = time[last]
  if outside lt last
    let inside = outside + 1
    let settle_at = time[outside] + (time[inside] - time[outside])*excess[outside]/(excess[outside] - excess[inside])
  end
  let settle_ps = (settle_at - 50e-12)*1e12
  let step_gain_db = db((out_end - out_start)/(pad_end - pad_start))
  let gain_error_db = abs(step_gain_db - $dc_gain)
  echo "settle_ps_code$code = $&settle_ps"
  echo "step_gain_db_code$code = $&step_gain_db"

  * tally
  let best = $best_peaking
  let count = $unstable
  if settle_ps le 750 and gain_error_db le 1
    if $peak gt best
      let best = $peak
    end
  else
    let count = count + 1
  end
  set best_peaking = "$&best"
  set unstable = "$&count"
end
echo "peaking_db = $best_peaking"
echo "peaking_nc_off_db = $best_peaking_off"
let nc_share = $best_peaking - $best_peaking_off
echo "nc_peaking_db = $&nc_share"
echo "unstable_codes = $unstable"
echo "net_cap_ff_min = $least_net_cap"

* muted at the top code, largest gain up to 8 GHz
alterparam tx_ac = 1
alterparam probe_out = 0
alterparam mute_level = 1
reset
ac dec 20 1e6 8e9
let mute_gain_db = vecmax(db(v(eq_p, eq_n)/v(pad_p, pad_n)))
echo "mute_gain_db = $&mute_gain_db"

* The passives spread 15 % either way, independently of the transistors. The
* corner's passives move to the other end of that spread, or to both ends at a
* corner that sits in the middle, and the lower of the ends' peaking is kept.
* Codes run from the top so that the step only runs for a code that would
* raise the figure.
if $own_passives gt 1.0001
  set ends = ( 0.85 )
else
  if $own_passives lt 0.9999
    set ends = ( 1.15 )
  else
    set ends = ( 0.85 1.15 )
  end
end
alterparam mute_level = 0
set crossed_peaking = 1000
set passives_moved = 1
foreach end $ends
  alterparam res_scale = $end
  alterparam cap_scale = $end
  set best_end = -1000
  reset

  * check that the passives moved
  op
  let res_error = abs(v(scale_res) - $end)
  let cap_error = abs(v(scale_cap) - $end)
  if res_error gt 1e-6 or cap_error gt 1e-6
    set passives_moved = 0
  end

  foreach code 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let bit0 = $code % 2
    let bit1 = floor($code/2) % 2
    let bit2 = floor($code/4) % 2
    let bit3 = floor($code/8) % 2
    alterparam code_bit0 = $&bit0
    alterparam code_bit1 = $&bit1
    alterparam code_bit2 = $&bit2
    alterparam code_bit3 = $&bit3
    reset

    * gain from the pads, 1 MHz and 8 GHz
    ac lin 3 1e6 8e9
    let gain = v(eq_p, eq_n)/v(pad_p, pad_n)
    let dc_db = db(gain[0])
    let peak_db = db(gain[2]) - dc_db
    set dc_gain = "$&dc_db"
    set peak = "$&peak_db"

    * step response of a code that would raise the figure
    * A vector made with let stays with the AC plot, so the result goes to a variable.
    let best = $best_end
    if peak_db gt best
      tran 1p 1.5n 0 3p
      let vout = v(eq_p, eq_n)
      let vpad = v(pad_p, pad_n)
      let before = time le 45e-12
      let tail = time ge 1.4e-9
      let out_start = mean(vout*before)/mean(before)
      let out_end = mean(vout*tail)/mean(tail)
      let pad_start = mean(vpad*before)/mean(before)
      let pad_end = mean(vpad*tail)/mean(tail)
      let swing = abs(out_end - out_start)
      let excess = abs(vout - out_end) - 0.02*swing
      let last = length(time) - 1
      let outside = vecmax(vector(length(time))*(excess gt 0))
      let settle_at = time[last]
      if outside lt last
        let inside = outside + 1
        let settle_at = time[outside] + (time[inside] - time[outside])*excess[outside]/(excess[outside] - excess[inside])
      end
      let settle_ps = (settle_at - 50e-12)*1e12
      let step_gain_db = db((out_end - out_start)/(pad_end - pad_start))
      let gain_error_db = abs(step_gain_db - $dc_gain)
      if settle_ps le 750 and gain_error_db le 1
        set best_end = "$peak"
      end
    end
  end
  if $end lt 1
    echo "peaking_low_passives_db = $best_end"
  else
    echo "peaking_high_passives_db = $best_end"
  end
  let lowest = $crossed_peaking
  if $best_end lt lowest
    let lowest = $best_end
  end
  set crossed_peaking = "$&lowest"
end

* A run whose passives did not move prints no figure, so the row fails.
if $passives_moved eq 1
  echo "peaking_crossed_db = $crossed_peaking"
else
  echo "passives did not move to the other end of their spread"
end
.endc
.end
