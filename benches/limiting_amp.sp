limiting amplifier testbench

* feed the supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* drive from a CTLE-like source
* The source has the load resistance of a CTLE stage and its output common mode
* at tt, so the input pair sees its working bias.
Vicm icm 0 0.47
Vdiff diff 0 dc 0 ac 1 pulse(0 20m 100p 2p 2p 60.5p 2n)
Vzero zero 0 dc 0 pwl(0 0 700p 0 710p {vdd} 1.7n {vdd} 1.71n 0)
Vscan scan 0 dc 0 pwl(0 0 1 0)
Bsource_p drive_p 0 V = V(icm) + 0.5 * V(diff)
Bsource_n drive_n 0 V = V(icm) - 0.5 * V(diff)
Rsource_p drive_p sense_p {330*res_scale}
Rsource_n drive_n sense_n {330*res_scale}
Vsense_p sense_p in_p 0
Vsense_n sense_n in_n 0

* place the amplifier
Xamp in_p in_n zero scan out_p out_n vdd vss limiting_amp

* load each output with two slicers
* A slicer input pair of 12 fins has under 1 fF of gate. The 10 fF per slicer also
* covers its wiring and kickback.
Cslicer_even_p out_p 0 10f
Cslicer_odd_p out_p 0 10f
Cslicer_even_n out_n 0 10f
Cslicer_odd_n out_n 0 10f

* add wire loads
Cw_in_p in_p 0 {0.15f*wire_scale}
Cw_in_n in_n 0 {0.15f*wire_scale}
Cw_out_p out_p 0 {0.15f*wire_scale}
Cw_out_n out_n 0 {0.15f*wire_scale}
Cw_zero zero 0 {0.15f*wire_scale}
Cw_scan scan 0 {0.15f*wire_scale}

.option klu
.control
set wr_singlescale
set wr_vecnames

* read the operating point
op
let in_cm = (v(in_p) + v(in_n)) / 2
let out_cm = (v(out_p) + v(out_n)) / 2
let idd_ma = -i(Vdd) * 1e3
echo "in_cm = $&in_cm"
echo "out_cm = $&out_cm"
set full_cm = "$&out_cm"
echo "idd_ma = $&idd_ma"

* measure gain, bandwidth and input capacitance
ac dec 50 100meg 100g
let gain_in = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
meas ac gain_db find gain_in at=100meg
meas ac gain_peak_db max gain_in
let gain_3db = gain_db - 3
meas ac bw_hz when gain_in = gain_3db fall=1
let bw_ghz = bw_hz / 1e9
let peaking_db = gain_peak_db - gain_db
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
let cin_side = imag(i(Vsense_p) / v(in_p)) / (2 * pi * frequency)
meas ac cin_side_f find cin_side at=1g
let cin_ff = cin_side_f * 1e15
echo "cin_ff = $&cin_ff"
wrdata limiting_amp_ac.txt gain_in

* sweep the DC transfer curve
dc Vdiff -400m 400m 5m
let vout = v(out_p) - v(out_n)
let vin = v(in_p) - v(in_n)
let slope = deriv(vout) / deriv(vin)
meas dc dc_gain find slope at=0
meas dc out_m200_v find vout at=-0.2
meas dc out_m100_v find vout at=-0.1
meas dc out_m50_v find vout at=-0.05
meas dc out_p50_v find vout at=0.05
meas dc out_p100_v find vout at=0.1
meas dc out_p200_v find vout at=0.2
meas dc out_p60_v find vout at=0.06
meas dc out_p400_v find vout at=0.4
meas dc out_offset_v find vout at=0
let dc_gain_db = db(dc_gain)
let compression_60mv = out_p60_v / (0.06 * dc_gain)
echo "dc_gain_db = $&dc_gain_db"
echo "compression_60mv = $&compression_60mv"
wrdata limiting_amp_dc.txt vin vout

* apply a 20 mV pulse of one UI
* Cursors are taken at the centre of the output pulse, found from its two
* half-amplitude crossings, because a flat top has no single peak.
tran 0.25p 600p
let pulse = v(out_p) - v(out_n)
let pulse_in = v(in_p) - v(in_n)
meas tran pulse_in_top_v max pulse_in from=100p to=500p
let pulse_in_half = pulse_in_top_v / 2
meas tran pulse_in_rise_s when pulse_in = pulse_in_half rise=1
meas tran pulse_in_fall_s when pulse_in = pulse_in_half fall=1
meas tran pulse_top_v max pulse from=100p to=500p
let pulse_half = pulse_top_v / 2
meas tran pulse_rise_s when pulse = pulse_half rise=1
meas tran pulse_fall_s when pulse = pulse_half fall=1
let pulse_centre_s = (pulse_rise_s + pulse_fall_s) / 2
let pulse_delay_ps = (pulse_centre_s - (pulse_in_rise_s + pulse_in_fall_s) / 2) * 1e12
let pulse_width_ps = (pulse_fall_s - pulse_rise_s) * 1e12
let post_s = pulse_centre_s + 62.5e-12
let pre_s = pulse_centre_s - 62.5e-12
meas tran pulse_main_v find pulse at=$&pulse_centre_s
meas tran pulse_post1_v find pulse at=$&post_s
meas tran pulse_pre1_v find pulse at=$&pre_s
let pulse_main_mv = pulse_main_v * 1e3
let pulse_gain = pulse_main_v / 20m
let pulse_post1 = pulse_post1_v / pulse_main_v
let pulse_pre1 = pulse_pre1_v / pulse_main_v
echo "pulse_main_mv = $&pulse_main_mv"
echo "pulse_gain = $&pulse_gain"
echo "pulse_delay_ps = $&pulse_delay_ps"
echo "pulse_width_ps = $&pulse_width_ps"
echo "pulse_post1 = $&pulse_post1"
echo "pulse_pre1 = $&pulse_pre1"
wrdata limiting_amp_pulse.txt pulse_in pulse

* hold the input offset with zero low, then high
* The leak is the differential left at the output with zero high, over the
* differential with zero low, for a +-50 mV input offset and for a 10 mV
* delvtrand on one stage 2 device, which the stage 1 short does not remove.
* Values pass between analyses as strings, because each op starts a new plot.
let level = v(vdd)[0]
set vdd_level = "$&level"
alter @vdiff[pulse] = [ 0 0 100p 2p 2p 60.5p 2n ]
alter vdiff dc = 0.05
op
let level = v(out_p) - v(out_n)
set low_p_diff = "$&level"
let level = (v(out_p) + v(out_n)) / 2
set low_p_cm = "$&level"
alter vdiff dc = -0.05
op
let level = v(out_p) - v(out_n)
set low_m_diff = "$&level"
let level = (v(out_p) + v(out_n)) / 2
set low_m_cm = "$&level"
alter vdiff dc = 0
op
let level = v(out_p) - v(out_n)
set low_0_diff = "$&level"
let level = (v(out_p) + v(out_n)) / 2
set low_0_cm = "$&level"
alter @n.xamp.n2p[delvtrand] = 0.01
op
let level = v(out_p) - v(out_n)
set low_stage2_diff = "$&level"
alter @n.xamp.n2p[delvtrand] = 0

* the same with zero high
alter vzero dc = $vdd_level
alter vdiff dc = 0.05
op
let level = v(out_p) - v(out_n)
set high_p_diff = "$&level"
let level = (v(out_p) + v(out_n)) / 2
set high_p_cm = "$&level"
alter vdiff dc = -0.05
op
let level = v(out_p) - v(out_n)
set high_m_diff = "$&level"
let level = (v(out_p) + v(out_n)) / 2
set high_m_cm = "$&level"
alter vdiff dc = 0
op
let level = v(out_p) - v(out_n)
set high_0_diff = "$&level"
let level = (v(out_p) + v(out_n)) / 2
set high_0_cm = "$&level"
alter @n.xamp.n2p[delvtrand] = 0.01
op
let level = v(out_p) - v(out_n)
set high_stage2_diff = "$&level"
alter @n.xamp.n2p[delvtrand] = 0
alter vzero dc = 0

* report leak and common-mode shift
let zero_off_50mv_mv = ($low_p_diff - $low_m_diff) / 2 * 1e3
let zero_leak_50mv_mv = ($high_p_diff - $high_m_diff) / 2 * 1e3
let zero_leak = zero_leak_50mv_mv / zero_off_50mv_mv
let zero_stage2_off_mv = ($low_stage2_diff - $low_0_diff) * 1e3
let zero_stage2_leak_mv = ($high_stage2_diff - $high_0_diff) * 1e3
let zero_stage2_leak = zero_stage2_leak_mv / zero_stage2_off_mv
let zero_cm_v = $high_0_cm
let zero_cm_shift_mv = ($high_0_cm - $low_0_cm) * 1e3
let shift_p = abs($high_p_cm - $low_p_cm)
let shift_m = abs($high_m_cm - $low_m_cm)
let zero_cm_shift_50mv_mv = 1e3 * ((shift_p gt shift_m) * shift_p + (shift_p le shift_m) * shift_m)
echo "zero_off_50mv_mv = $&zero_off_50mv_mv"
echo "zero_leak_50mv_mv = $&zero_leak_50mv_mv"
echo "zero_leak = $&zero_leak"
echo "zero_stage2_off_mv = $&zero_stage2_off_mv"
echo "zero_stage2_leak_mv = $&zero_stage2_leak_mv"
echo "zero_stage2_leak = $&zero_stage2_leak"
echo "zero_cm_v = $&zero_cm_v"
echo "zero_cm_shift_mv = $&zero_cm_shift_mv"
echo "zero_cm_shift_50mv_mv = $&zero_cm_shift_50mv_mv"

* raise zero at 700 ps and drop it at 1.7 ns, +50 mV in
* Each output counts as settled from the last time it is more than 0.5 mV
* from its operating point with zero at the same level. The differential
* is timed the same way.
alter @vdiff[pulse] = [ 50m 50m 100p 2p 2p 60.5p 2n ]
tran 0.5p 2.7n
let on_window = (time ge 705p) and (time lt 1.7n)
let off_window = time ge 1.705n
let on_out_p = abs(v(out_p) - $high_p_cm - $high_p_diff / 2) gt 0.5m
let on_out_n = abs(v(out_n) - $high_p_cm + $high_p_diff / 2) gt 0.5m
let on_diff = abs(v(out_p) - v(out_n) - $high_p_diff) gt 0.5m
let off_out_p = abs(v(out_p) - $low_p_cm - $low_p_diff / 2) gt 0.5m
let off_out_n = abs(v(out_n) - $low_p_cm + $low_p_diff / 2) gt 0.5m
let off_diff = abs(v(out_p) - v(out_n) - $low_p_diff) gt 0.5m
let zero_on_settle_ps = (vecmax(time * on_window * on_diff) - 705p) * 1e12
let zero_off_settle_ps = (vecmax(time * off_window * off_diff) - 1.705n) * 1e12
let on_p_ps = (vecmax(time * on_window * on_out_p) - 705p) * 1e12
let on_n_ps = (vecmax(time * on_window * on_out_n) - 705p) * 1e12
let off_p_ps = (vecmax(time * off_window * off_out_p) - 1.705n) * 1e12
let off_n_ps = (vecmax(time * off_window * off_out_n) - 1.705n) * 1e12
let zero_on_settle_out_ps = (on_p_ps gt on_n_ps) * on_p_ps + (on_p_ps le on_n_ps) * on_n_ps
let zero_off_settle_out_ps = (off_p_ps gt off_n_ps) * off_p_ps + (off_p_ps le off_n_ps) * off_n_ps
echo "zero_on_settle_ps = $&zero_on_settle_ps"
echo "zero_on_settle_out_ps = $&zero_on_settle_out_ps"
echo "zero_off_settle_ps = $&zero_off_settle_ps"
echo "zero_off_settle_out_ps = $&zero_off_settle_out_ps"
let zero = v(zero)
let zero_diff = v(out_p) - v(out_n)
let zero_out_p = v(out_p)
let zero_out_n = v(out_n)
wrdata limiting_amp_zero.txt zero zero_diff zero_out_p zero_out_n

* switch to scan mode
* The linearity is the largest |f(x) - G x| / (G |x|) over the inputs whose
* output lies within +-200 mV, the coarse trim range at the slow corners, and
* within +-233 mV, the range at ff_cold.
alter vscan dc = $vdd_level
op
let level = (v(out_p) + v(out_n)) / 2
let scan_cm_shift_mv = (level - $full_cm) * 1e3
echo "scan_cm_shift_mv = $&scan_cm_shift_mv"
let level = -i(Vdd) * 1e3
echo "scan_idd_ma = $&level"

* measure the scan gain and bandwidth
ac dec 50 100meg 100g
let scan_in = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
meas ac scan_ac_db find scan_in at=100meg
meas ac scan_peak_db max scan_in
let scan_3db = scan_ac_db - 3
meas ac scan_bw_hz when scan_in = scan_3db fall=1
let scan_bw_ghz = scan_bw_hz / 1e9
let scan_peaking_db = scan_peak_db - scan_ac_db
echo "scan_bw_ghz = $&scan_bw_ghz"
echo "scan_peaking_db = $&scan_peaking_db"
wrdata limiting_amp_scan_ac.txt scan_in

* sweep the scan transfer curve
dc Vdiff -400m 400m 2.5m
let vout = v(out_p) - v(out_n)
let vin = v(in_p) - v(in_n)
let slope = deriv(vout) / deriv(vin)
meas dc scan_gain find slope at=0
let scan_gain_db = db(scan_gain)
echo "scan_gain_db = $&scan_gain_db"
let error = abs(vout - scan_gain * vin) / (scan_gain * abs(vin) + 1e-9)
let window = (abs(vout) le 0.2) and (abs(vin) gt 1m)
let scan_linearity_pct = vecmax(error * window) * 100
let scan_window_mv = vecmax(abs(vin) * window) * 1e3
let window = (abs(vout) le 0.233) and (abs(vin) gt 1m)
let scan_linearity_233_pct = vecmax(error * window) * 100
let scan_window_233_mv = vecmax(abs(vin) * window) * 1e3
echo "scan_linearity_pct = $&scan_linearity_pct"
echo "scan_window_mv = $&scan_window_mv"
echo "scan_linearity_233_pct = $&scan_linearity_233_pct"
echo "scan_window_233_mv = $&scan_window_233_mv"
wrdata limiting_amp_scan_dc.txt vin vout

* raise scan at 2 ns and drop it at 4 ns, +50 mV in, after zero has fallen
* Each figure runs from the middle of an edge to the last time the output is
* more than 0.5 mV from its operating point in the new mode.
alter vdiff dc = 0.05
op
let level = v(out_p) - v(out_n)
set scan_p_diff = "$&level"
let level = (v(out_p) + v(out_n)) / 2
set scan_p_cm = "$&level"
alter vscan dc = 0
op
let level = v(out_p) - v(out_n)
set full_p_diff = "$&level"
let level = (v(out_p) + v(out_n)) / 2
set full_p_cm = "$&level"
alter @vscan[pwl] = [ 0 0 2n 0 2.01n $vdd_level 4n $vdd_level 4.01n 0 ]
tran 0.5p 6n
let on_window = (time ge 2.005n) and (time lt 4n)
let off_window = time ge 4.005n
let on_diff = abs(v(out_p) - v(out_n) - $scan_p_diff) gt 0.5m
let off_diff = abs(v(out_p) - v(out_n) - $full_p_diff) gt 0.5m
let on_cm = abs((v(out_p) + v(out_n)) / 2 - $scan_p_cm) gt 0.5m
let off_cm = abs((v(out_p) + v(out_n)) / 2 - $full_p_cm) gt 0.5m
let scan_on_settle_ps = (vecmax(time * on_window * on_diff) - 2.005n) * 1e12
let scan_off_settle_ps = (vecmax(time * off_window * off_diff) - 4.005n) * 1e12
let scan_on_settle_cm_ps = (vecmax(time * on_window * on_cm) - 2.005n) * 1e12
let scan_off_settle_cm_ps = (vecmax(time * off_window * off_cm) - 4.005n) * 1e12
echo "scan_on_settle_ps = $&scan_on_settle_ps"
echo "scan_off_settle_ps = $&scan_off_settle_ps"
echo "scan_on_settle_cm_ps = $&scan_on_settle_cm_ps"
echo "scan_off_settle_cm_ps = $&scan_off_settle_cm_ps"
.endc
.end
