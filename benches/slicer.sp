slicer testbench
.include blocks/slicer.sp

* supplies
* The slicer under timing test has its own supply, so that its current is read alone.
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}
Vss vss 0 0

* input common mode from a limiting amplifier at rest
Vla_in la_in 0 0.47
Xla la_in la_in vss vss la_p la_n vdd vss limiting_amp
Bcm cm 0 V = 0.5 * (v(la_p) + v(la_n))

* clock, CMOS levels behind 50 ohm, 15 ps edges, first rising edge at 207.5 ps
Vclk clk_src 0 pulse(0 {vdd} 200p 15p 15p 47.5p 125p)
Rclk clk_src clk_pin 50
Xbuffer clk_pin clk vdd vss clock_buffer

* data for the timing test, changing halfway through each reset
* The pattern holds 2 mV inputs after 200 mV ones of the other sign, repeats of
* one sign, and 200 mV inputs.
Vdata data 0 pwl(0p -200m 260p -200m 280p -200m 385p -200m 405p 2m 510p 2m 530p -2m 635p -2m 655p 2m 760p 2m 780p 2m 885p 2m 905p -2m 1010p -2m 1030p -2m 1135p -2m 1155p 200m 1260p 200m 1280p -200m 1385p -200m 1405p 200m 1510p 200m 1530p -2m 1635p -2m 1655p 2m 1760p 2m 1780p -200m 1885p -200m 1905p 2m 2010p 2m 2030p 200m 2135p 200m 2155p 200m 2260p 200m 2280p -2m 2385p -2m 2405p 2m 2510p 2m 2530p -2m)
Bdata_p data_p vss V = v(cm) + 0.5 * v(data)
Bdata_n data_n vss V = v(cm) - 0.5 * v(data)

* source resistance and capacitance of a limiting amplifier output
* The AC source and the sense source give the input capacitance.
Vac data_p drive_p dc 0 ac 1
Rsource_p drive_p in_p {340*res_scale}
Rsource_n data_n in_n {340*res_scale}
Csource_p in_p vss 10f
Csource_n in_n vss 10f
Vsense_in in_p in_p_pin 0

* slicer under timing test, fine trim code 0
Xdut in_p_pin in_n clk vss vss vss vss vss vss vss vss q qb vdd_dut vss slicer

* master latch of the first demux rank on q, open while ck_q_p is high
Vck_q ck_q 0 pulse(0 {vdd} 231.25p 15p 15p 47.5p 125p)
Vckb_q ckb_q 0 pulse({vdd} 0 231.25p 15p 15p 47.5p 125p)
Xdemux q ck_q ckb_q demux_q vdd vss latch
Cload_demux demux_q vss 1f

* wire loads on the bench nets
Cw_clk clk vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}

* trim slicers
* Each slicer holds one code and sees an input that ramps through its expected
* flip point over 18 clock periods. At codes -64 and 63 the window runs about
* 14 % either side of the flip at tt, because the trim step follows the supply
* and moves by about 6 % over the corners. The windows of codes -1 and 0 are set
* by the offset instead.
Vramp ramp 0 pwl(0 0 395p 0 2645p 1)

* Fine code 0 sees a ramp up and back down, 9 periods each way. Every decision
* before its rising flip is low and every one before its falling flip is high,
* so the two flips are the thresholds after a low and after a high decision.
Vtriangle triangle 0 pwl(0 0 395p 0 1520p 1 2645p 0)

* clock of the trim slicers, behind 50 ohm with no buffer
Vclk_trim clk_trim_src 0 pulse(0 {vdd} 200p 15p 15p 47.5p 125p)
Rclk_trim clk_trim_src clk_trim_sense 50
Vclk_sense clk_trim_sense clk_trim 0

* fine range, one slicer for each code
Bp_fine_m64 drive_p_fine_m64 vss V = v(cm) + 0.5 * (0.09200 + 0.03400 * v(ramp))
Bn_fine_m64 drive_n_fine_m64 vss V = v(cm) - 0.5 * (0.09200 + 0.03400 * v(ramp))
Rp_fine_m64 drive_p_fine_m64 p_fine_m64 {340*res_scale}
Rn_fine_m64 drive_n_fine_m64 n_fine_m64 {340*res_scale}
Xfine_m64 p_fine_m64 n_fine_m64 clk_trim vss vss vss vss vss vss vdd vss q_fine_m64 qb_fine_m64 vdd vss slicer
Cload_fine_m64 q_fine_m64 vss 0.5f
Bp_fine_m1 drive_p_fine_m1 vss V = v(cm) + 0.5 * (-0.00100 + 0.00500 * v(ramp))
Bn_fine_m1 drive_n_fine_m1 vss V = v(cm) - 0.5 * (-0.00100 + 0.00500 * v(ramp))
Rp_fine_m1 drive_p_fine_m1 p_fine_m1 {340*res_scale}
Rn_fine_m1 drive_n_fine_m1 n_fine_m1 {340*res_scale}
Xfine_m1 p_fine_m1 n_fine_m1 clk_trim vdd vdd vdd vdd vdd vdd vdd vss q_fine_m1 qb_fine_m1 vdd vss slicer
Cload_fine_m1 q_fine_m1 vss 0.5f
Bp_fine_p0 drive_p_fine_p0 vss V = v(cm) + 0.5 * (-0.00120 + 0.00240 * v(triangle))
Bn_fine_p0 drive_n_fine_p0 vss V = v(cm) - 0.5 * (-0.00120 + 0.00240 * v(triangle))
Rp_fine_p0 drive_p_fine_p0 p_fine_p0 {340*res_scale}
Rn_fine_p0 drive_n_fine_p0 n_fine_p0 {340*res_scale}
Xfine_p0 p_fine_p0 n_fine_p0 clk_trim vss vss vss vss vss vss vss vss q_fine_p0 qb_fine_p0 vdd vss slicer
Cload_fine_p0 q_fine_p0 vss 0.5f
Bp_fine_p63 drive_p_fine_p63 vss V = v(cm) + 0.5 * (-0.12600 + 0.03800 * v(ramp))
Bn_fine_p63 drive_n_fine_p63 vss V = v(cm) - 0.5 * (-0.12600 + 0.03800 * v(ramp))
Rp_fine_p63 drive_p_fine_p63 p_fine_p63 {340*res_scale}
Rn_fine_p63 drive_n_fine_p63 n_fine_p63 {340*res_scale}
Xfine_p63 p_fine_p63 n_fine_p63 clk_trim vdd vdd vdd vdd vdd vdd vss vss q_fine_p63 qb_fine_p63 vdd vss slicer
Cload_fine_p63 q_fine_p63 vss 0.5f

* coarse range, one slicer for each code
Bp_coarse_m64 drive_p_coarse_m64 vss V = v(cm) + 0.5 * (0.19000 + 0.06500 * v(ramp))
Bn_coarse_m64 drive_n_coarse_m64 vss V = v(cm) - 0.5 * (0.19000 + 0.06500 * v(ramp))
Rp_coarse_m64 drive_p_coarse_m64 p_coarse_m64 {340*res_scale}
Rn_coarse_m64 drive_n_coarse_m64 n_coarse_m64 {340*res_scale}
Xcoarse_m64 p_coarse_m64 n_coarse_m64 clk_trim vss vss vss vss vss vss vdd vdd q_coarse_m64 qb_coarse_m64 vdd vss slicer
Cload_coarse_m64 q_coarse_m64 vss 0.5f
Bp_coarse_m1 drive_p_coarse_m1 vss V = v(cm) + 0.5 * (0.00150 + 0.01000 * v(ramp))
Bn_coarse_m1 drive_n_coarse_m1 vss V = v(cm) - 0.5 * (0.00150 + 0.01000 * v(ramp))
Rp_coarse_m1 drive_p_coarse_m1 p_coarse_m1 {340*res_scale}
Rn_coarse_m1 drive_n_coarse_m1 n_coarse_m1 {340*res_scale}
Xcoarse_m1 p_coarse_m1 n_coarse_m1 clk_trim vdd vdd vdd vdd vdd vdd vdd vdd q_coarse_m1 qb_coarse_m1 vdd vss slicer
Cload_coarse_m1 q_coarse_m1 vss 0.5f
Bp_coarse_p0 drive_p_coarse_p0 vss V = v(cm) + 0.5 * (-0.00500 + 0.01000 * v(ramp))
Bn_coarse_p0 drive_n_coarse_p0 vss V = v(cm) - 0.5 * (-0.00500 + 0.01000 * v(ramp))
Rp_coarse_p0 drive_p_coarse_p0 p_coarse_p0 {340*res_scale}
Rn_coarse_p0 drive_n_coarse_p0 n_coarse_p0 {340*res_scale}
Xcoarse_p0 p_coarse_p0 n_coarse_p0 clk_trim vss vss vss vss vss vss vss vdd q_coarse_p0 qb_coarse_p0 vdd vss slicer
Cload_coarse_p0 q_coarse_p0 vss 0.5f
Bp_coarse_p63 drive_p_coarse_p63 vss V = v(cm) + 0.5 * (-0.25000 + 0.06500 * v(ramp))
Bn_coarse_p63 drive_n_coarse_p63 vss V = v(cm) - 0.5 * (-0.25000 + 0.06500 * v(ramp))
Rp_coarse_p63 drive_p_coarse_p63 p_coarse_p63 {340*res_scale}
Rn_coarse_p63 drive_n_coarse_p63 n_coarse_p63 {340*res_scale}
Xcoarse_p63 p_coarse_p63 n_coarse_p63 clk_trim vdd vdd vdd vdd vdd vdd vss vdd q_coarse_p63 qb_coarse_p63 vdd vss slicer
Cload_coarse_p63 q_coarse_p63 vss 0.5f

* start every SR latch low
.nodeset v(q)=0 v(qb)={vdd} v(demux_q)=0
.nodeset v(q_fine_m64)=0 v(qb_fine_m64)={vdd}
.nodeset v(q_fine_m1)=0 v(qb_fine_m1)={vdd}
.nodeset v(q_fine_p0)=0 v(qb_fine_p0)={vdd}
.nodeset v(q_fine_p63)=0 v(qb_fine_p63)={vdd}
.nodeset v(q_coarse_m64)=0 v(qb_coarse_m64)={vdd}
.nodeset v(q_coarse_m1)=0 v(qb_coarse_m1)={vdd}
.nodeset v(q_coarse_p0)=0 v(qb_coarse_p0)={vdd}
.nodeset v(q_coarse_p63)=0 v(qb_coarse_p63)={vdd}

* Start every operating point with gmin stepping. Direct Newton iteration fails on the
* trim DACs at every corner, and the failed attempt takes as long as the stepping.
.option noopiter

.control

* input capacitance at 1 GHz, clock low so the slicer is in reset
ac lin 1 1g 1g
let cin_ff = abs(imag(i(Vsense_in) / v(in_p_pin))) / (2 * pi * 1e9) * 1e15
echo "cin_ff = $&cin_ff"

* transient
* Hold the step to 1.5 ps. Against 1 ps no flip point moves and no delay moves by 0.1 ps.
tran 1p 2.7n 0 1.5p
let half = v(vdd)[0] / 2

* delays from the slicer clock pin to q, for each decision that moves q
meas tran clock_2 when v(clk) = $&half rise=1 td=437.5p
meas tran change_2 when v(q) = $&half cross=1 td=457.5p
let delay_2 = change_2 - clock_2
meas tran clock_3 when v(clk) = $&half rise=1 td=562.5p
meas tran change_3 when v(q) = $&half cross=1 td=582.5p
let delay_3 = change_3 - clock_3
meas tran clock_4 when v(clk) = $&half rise=1 td=687.5p
meas tran change_4 when v(q) = $&half cross=1 td=707.5p
let delay_4 = change_4 - clock_4
meas tran clock_6 when v(clk) = $&half rise=1 td=937.5p
meas tran change_6 when v(q) = $&half cross=1 td=957.5p
let delay_6 = change_6 - clock_6
meas tran clock_8 when v(clk) = $&half rise=1 td=1187.5p
meas tran change_8 when v(q) = $&half cross=1 td=1207.5p
let delay_8 = change_8 - clock_8
meas tran clock_9 when v(clk) = $&half rise=1 td=1312.5p
meas tran change_9 when v(q) = $&half cross=1 td=1332.5p
let delay_9 = change_9 - clock_9
meas tran clock_10 when v(clk) = $&half rise=1 td=1437.5p
meas tran change_10 when v(q) = $&half cross=1 td=1457.5p
let delay_10 = change_10 - clock_10
meas tran clock_11 when v(clk) = $&half rise=1 td=1562.5p
meas tran change_11 when v(q) = $&half cross=1 td=1582.5p
let delay_11 = change_11 - clock_11
meas tran clock_12 when v(clk) = $&half rise=1 td=1687.5p
meas tran change_12 when v(q) = $&half cross=1 td=1707.5p
let delay_12 = change_12 - clock_12
meas tran clock_13 when v(clk) = $&half rise=1 td=1812.5p
meas tran change_13 when v(q) = $&half cross=1 td=1832.5p
let delay_13 = change_13 - clock_13
meas tran clock_14 when v(clk) = $&half rise=1 td=1937.5p
meas tran change_14 when v(q) = $&half cross=1 td=1957.5p
let delay_14 = change_14 - clock_14
meas tran clock_17 when v(clk) = $&half rise=1 td=2312.5p
meas tran change_17 when v(q) = $&half cross=1 td=2332.5p
let delay_17 = change_17 - clock_17
meas tran clock_18 when v(clk) = $&half rise=1 td=2437.5p
meas tran change_18 when v(q) = $&half cross=1 td=2457.5p
let delay_18 = change_18 - clock_18
meas tran clock_19 when v(clk) = $&half rise=1 td=2562.5p
meas tran change_19 when v(q) = $&half cross=1 td=2582.5p
let delay_19 = change_19 - clock_19
compose small values $&delay_2 $&delay_3 $&delay_4 $&delay_6 $&delay_11 $&delay_12 $&delay_14 $&delay_17 $&delay_18 $&delay_19
compose large values $&delay_8 $&delay_9 $&delay_10 $&delay_13
let resolve_2mv_ps = vecmax(small) * 1e12
let small_min_ps = vecmin(small) * 1e12
let large_min_ps = vecmin(large) * 1e12
let large_max_ps = vecmax(large) * 1e12
let window_start_ps = resolve_2mv_ps
let window_end_ps = 125 + large_min_ps
echo "resolve_2mv_ps = $&resolve_2mv_ps"
echo "small_min_ps = $&small_min_ps"
echo "large_min_ps = $&large_min_ps"
echo "large_max_ps = $&large_max_ps"
echo "window_start_ps = $&window_start_ps"
echo "window_end_ps = $&window_end_ps"

* decisions against the sign of the data, sampled 100 ps after each edge
meas tran level_1 find v(q) at=432.5p
meas tran level_2 find v(q) at=557.5p
meas tran level_3 find v(q) at=682.5p
meas tran level_4 find v(q) at=807.5p
meas tran level_5 find v(q) at=932.5p
meas tran level_6 find v(q) at=1057.5p
meas tran level_7 find v(q) at=1182.5p
meas tran level_8 find v(q) at=1307.5p
meas tran level_9 find v(q) at=1432.5p
meas tran level_10 find v(q) at=1557.5p
meas tran level_11 find v(q) at=1682.5p
meas tran level_12 find v(q) at=1807.5p
meas tran level_13 find v(q) at=1932.5p
meas tran level_14 find v(q) at=2057.5p
meas tran level_15 find v(q) at=2182.5p
meas tran level_16 find v(q) at=2307.5p
meas tran level_17 find v(q) at=2432.5p
meas tran level_18 find v(q) at=2557.5p
meas tran level_19 find v(q) at=2682.5p
let decision_errors = (level_1 gt half) + (level_2 lt half) + (level_3 gt half) + (level_4 lt half) + (level_5 lt half) + (level_6 gt half) + (level_7 gt half) + (level_8 lt half) + (level_9 gt half) + (level_10 lt half) + (level_11 gt half) + (level_12 lt half) + (level_13 gt half) + (level_14 lt half) + (level_15 lt half) + (level_16 lt half) + (level_17 gt half) + (level_18 lt half) + (level_19 gt half)
echo "decision_errors = $&decision_errors"

* supply current of the slicer under timing test over 18 periods
meas tran idd avg i(Vdd_dut) from=395p to=2645p
let supply_ua = -idd * 1e6
echo "supply_ua = $&supply_ua"

* clock pin charge of the eight trim slicers over one rising edge
meas tran clock_charge integ i(Vclk_sense) from=1440p to=1510p
let clock_pin_ff = clock_charge / v(vdd)[0] / 8 * 1e15
echo "clock_pin_ff = $&clock_pin_ff"

* flip points, fine range
meas tran tq_fine_m64 when v(q_fine_m64) = $&half rise=1 td=395p
let edge_fine_m64 = 207.5e-12 + 125e-12 * floor((tq_fine_m64 - 217.5e-12) / 125e-12)
let flip_fine_m64 = 0.09200 + 0.03400 * ((edge_fine_m64 - 395e-12) / 2.25e-09 - 0.02778)
meas tran tq_fine_m1 when v(q_fine_m1) = $&half rise=1 td=395p
let edge_fine_m1 = 207.5e-12 + 125e-12 * floor((tq_fine_m1 - 217.5e-12) / 125e-12)
let flip_fine_m1 = -0.00100 + 0.00500 * ((edge_fine_m1 - 395e-12) / 2.25e-09 - 0.02778)
meas tran tq_fine_p0 when v(q_fine_p0) = $&half rise=1 td=395p
let edge_fine_p0 = 207.5e-12 + 125e-12 * floor((tq_fine_p0 - 217.5e-12) / 125e-12)
let flip_fine_p0 = -0.00120 + 0.00240 * ((edge_fine_p0 - 395e-12) / 1.125e-09 - 0.05556)
meas tran tq_fine_p63 when v(q_fine_p63) = $&half rise=1 td=395p
let edge_fine_p63 = 207.5e-12 + 125e-12 * floor((tq_fine_p63 - 217.5e-12) / 125e-12)
let flip_fine_p63 = -0.12600 + 0.03800 * ((edge_fine_p63 - 395e-12) / 2.25e-09 - 0.02778)

* flip points, coarse range
meas tran tq_coarse_m64 when v(q_coarse_m64) = $&half rise=1 td=395p
let edge_coarse_m64 = 207.5e-12 + 125e-12 * floor((tq_coarse_m64 - 217.5e-12) / 125e-12)
let flip_coarse_m64 = 0.19000 + 0.06500 * ((edge_coarse_m64 - 395e-12) / 2.25e-09 - 0.02778)
meas tran tq_coarse_m1 when v(q_coarse_m1) = $&half rise=1 td=395p
let edge_coarse_m1 = 207.5e-12 + 125e-12 * floor((tq_coarse_m1 - 217.5e-12) / 125e-12)
let flip_coarse_m1 = 0.00150 + 0.01000 * ((edge_coarse_m1 - 395e-12) / 2.25e-09 - 0.02778)
meas tran tq_coarse_p0 when v(q_coarse_p0) = $&half rise=1 td=395p
let edge_coarse_p0 = 207.5e-12 + 125e-12 * floor((tq_coarse_p0 - 217.5e-12) / 125e-12)
let flip_coarse_p0 = -0.00500 + 0.01000 * ((edge_coarse_p0 - 395e-12) / 2.25e-09 - 0.02778)
meas tran tq_coarse_p63 when v(q_coarse_p63) = $&half rise=1 td=395p
let edge_coarse_p63 = 207.5e-12 + 125e-12 * floor((tq_coarse_p63 - 217.5e-12) / 125e-12)
let flip_coarse_p63 = -0.25000 + 0.06500 * ((edge_coarse_p63 - 395e-12) / 2.25e-09 - 0.02778)

* threshold after a high decision less the threshold after a low one, fine code 0
meas tran tq_fine_p0_down when v(q_fine_p0) = $&half fall=1 td=1520p
let edge_fine_p0_down = 207.5e-12 + 125e-12 * floor((tq_fine_p0_down - 217.5e-12) / 125e-12)
let flip_fine_p0_down = -0.00120 + 0.00240 * ((2645e-12 - edge_fine_p0_down) / 1.125e-09 + 0.05556)
let memory_mv = (flip_fine_p0_down - flip_fine_p0) * 1e3

* every flip must fall after the first edge of its ramp, or it lies outside the window
let windows_ok = (edge_fine_p0_down gt 1700e-12) * (edge_fine_m64 gt 600e-12) * (edge_fine_m1 gt 600e-12) * (edge_fine_p0 gt 600e-12) * (edge_fine_p63 gt 600e-12) * (edge_coarse_m64 gt 600e-12) * (edge_coarse_m1 gt 600e-12) * (edge_coarse_p0 gt 600e-12) * (edge_coarse_p63 gt 600e-12)
echo "trim_windows_ok = $&windows_ok"

* trim referred to the input, from code 0 of each range
let trim_lsb_fine_mv = (flip_fine_m64 - flip_fine_p63) / 127 * 1e3
let trim_min_fine_mv = (flip_fine_p0 - flip_fine_m64) * 1e3
let trim_max_fine_mv = (flip_fine_p0 - flip_fine_p63) * 1e3
let trim_lsb_coarse_mv = (flip_coarse_m64 - flip_coarse_p63) / 127 * 1e3
let trim_min_coarse_mv = (flip_coarse_p0 - flip_coarse_m64) * 1e3
let trim_max_coarse_mv = (flip_coarse_p0 - flip_coarse_p63) * 1e3
let offset_mv = flip_fine_p0 * 1e3

echo "trim_lsb_fine_mv = $&trim_lsb_fine_mv"
echo "trim_min_fine_mv = $&trim_min_fine_mv"
echo "trim_max_fine_mv = $&trim_max_fine_mv"
echo "trim_lsb_coarse_mv = $&trim_lsb_coarse_mv"
echo "trim_min_coarse_mv = $&trim_min_coarse_mv"
echo "trim_max_coarse_mv = $&trim_max_coarse_mv"
echo "offset_mv = $&offset_mv"
echo "memory_mv = $&memory_mv"

* common-mode gap between each trim pair and its input pair over the ramps
let cm_gap_fine_m64 = (v(xfine_m64.trim_p) + v(xfine_m64.trim_n) - v(p_fine_m64) - v(n_fine_m64)) / 2
meas tran gap_fine_m64 avg cm_gap_fine_m64 from=395p to=2645p
let size_fine_m64 = abs(gap_fine_m64)
let cm_gap_fine_m1 = (v(xfine_m1.trim_p) + v(xfine_m1.trim_n) - v(p_fine_m1) - v(n_fine_m1)) / 2
meas tran gap_fine_m1 avg cm_gap_fine_m1 from=395p to=2645p
let size_fine_m1 = abs(gap_fine_m1)
let cm_gap_fine_p0 = (v(xfine_p0.trim_p) + v(xfine_p0.trim_n) - v(p_fine_p0) - v(n_fine_p0)) / 2
meas tran gap_fine_p0 avg cm_gap_fine_p0 from=395p to=2645p
let size_fine_p0 = abs(gap_fine_p0)
let cm_gap_fine_p63 = (v(xfine_p63.trim_p) + v(xfine_p63.trim_n) - v(p_fine_p63) - v(n_fine_p63)) / 2
meas tran gap_fine_p63 avg cm_gap_fine_p63 from=395p to=2645p
let size_fine_p63 = abs(gap_fine_p63)
let cm_gap_coarse_m64 = (v(xcoarse_m64.trim_p) + v(xcoarse_m64.trim_n) - v(p_coarse_m64) - v(n_coarse_m64)) / 2
meas tran gap_coarse_m64 avg cm_gap_coarse_m64 from=395p to=2645p
let size_coarse_m64 = abs(gap_coarse_m64)
let cm_gap_coarse_m1 = (v(xcoarse_m1.trim_p) + v(xcoarse_m1.trim_n) - v(p_coarse_m1) - v(n_coarse_m1)) / 2
meas tran gap_coarse_m1 avg cm_gap_coarse_m1 from=395p to=2645p
let size_coarse_m1 = abs(gap_coarse_m1)
let cm_gap_coarse_p0 = (v(xcoarse_p0.trim_p) + v(xcoarse_p0.trim_n) - v(p_coarse_p0) - v(n_coarse_p0)) / 2
meas tran gap_coarse_p0 avg cm_gap_coarse_p0 from=395p to=2645p
let size_coarse_p0 = abs(gap_coarse_p0)
let cm_gap_coarse_p63 = (v(xcoarse_p63.trim_p) + v(xcoarse_p63.trim_n) - v(p_coarse_p63) - v(n_coarse_p63)) / 2
meas tran gap_coarse_p63 avg cm_gap_coarse_p63 from=395p to=2645p
let size_coarse_p63 = abs(gap_coarse_p63)
* compose reads a leading minus as a subtraction, so it takes magnitudes only
compose gaps values $&size_fine_m64 $&size_fine_m1 $&size_fine_p0 $&size_fine_p63 $&size_coarse_m64 $&size_coarse_m1 $&size_coarse_p0 $&size_coarse_p63
let trim_cm_gap_mv = vecmax(gaps) * 1e3
echo "trim_cm_gap_mv = $&trim_cm_gap_mv"

* monotonic when the flip points fall as the code rises, across the sign carry too
let fine_order = (flip_fine_m64 gt flip_fine_m1) * (flip_fine_m1 gt flip_fine_p0) * (flip_fine_p0 gt flip_fine_p63)
let coarse_order = (flip_coarse_m64 gt flip_coarse_m1) * (flip_coarse_m1 gt flip_coarse_p0) * (flip_coarse_p0 gt flip_coarse_p63)
let monotonic = fine_order * coarse_order
echo "monotonic = $&monotonic"
.endc

.end
