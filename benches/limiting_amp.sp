limiting amplifier testbench

* feed the supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* drive from a CTLE-like source
* The source has the load resistance of a CTLE stage and its output common mode
* at tt, so the input pair sees its working bias.
Vicm icm 0 0.47
Vdiff diff 0 dc 0 ac 1 pulse(0 20m 100p 2p 2p 60.5p 2n)
Bsource_p drive_p 0 V = V(icm) + 0.5 * V(diff)
Bsource_n drive_n 0 V = V(icm) - 0.5 * V(diff)
Rsource_p drive_p sense_p {330*res_scale}
Rsource_n drive_n sense_n {330*res_scale}
Vsense_p sense_p in_p 0
Vsense_n sense_n in_n 0

* place the amplifier
Xamp in_p in_n vss out_p out_n vdd vss limiting_amp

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
.endc
.end
