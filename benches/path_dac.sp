Angus path offset DAC, transfer over every code
.include blocks/ctle.sp

* supplies
Vdd vdd 0 {vdd}

* code bits, code 0 until the control block sets them
Vbit0 p0 0 0
Vbit1 p1 0 0
Vbit2 p2 0 0
Vbit3 p3 0 0
Vbit4 p4 0 0
Vbit5 p5 0 0
Vbit6 p6 0 0
Vbit7 p7 0 0

* front end at rest, CTLE code 0, stage 1 running
Xterm pad_p pad_n vdd 0 termination
Xctle pad_p pad_n eq_p eq_n 0 0 0 0 0 vdd 0 ctle
Xpath p0 p1 p2 p3 p4 p5 p6 p7 dac_p dac_n vdd 0 path_dac
Vmeter_p eq_p dac_p 0
Vmeter_n eq_n dac_n 0

* differential test current for the front end's transfer, off in the operating points
Itest eq_n eq_p dc 0
Xla eq_p eq_n 0 0 sl_p sl_n vdd 0 limiting_amp

* the same front end without the DAC, for the common-mode shift
Xterm_bare bare_pad_p bare_pad_n vdd 0 termination
Xctle_bare bare_pad_p bare_pad_n bare_eq_p bare_eq_n 0 0 0 0 0 vdd 0 ctle
Xla_bare bare_eq_p bare_eq_n 0 0 bare_sl_p bare_sl_n vdd 0 limiting_amp

* two slicers on each amplifier output
Cslicer_p sl_p 0 20f
Cslicer_n sl_n 0 20f
Cslicer_bare_p bare_sl_p 0 20f
Cslicer_bare_n bare_sl_n 0 20f

* wire loads
Cw_pad_p pad_p 0 {0.15f*wire_scale}
Cw_pad_n pad_n 0 {0.15f*wire_scale}
Cw_eq_p eq_p 0 {0.15f*wire_scale}
Cw_eq_n eq_n 0 {0.15f*wire_scale}
Cw_dac_p dac_p 0 {0.15f*wire_scale}
Cw_dac_n dac_n 0 {0.15f*wire_scale}
Cw_sl_p sl_p 0 {0.15f*wire_scale}
Cw_sl_n sl_n 0 {0.15f*wire_scale}
Cw_bare_pad_p bare_pad_p 0 {0.15f*wire_scale}
Cw_bare_pad_n bare_pad_n 0 {0.15f*wire_scale}
Cw_bare_eq_p bare_eq_p 0 {0.15f*wire_scale}
Cw_bare_eq_n bare_eq_n 0 {0.15f*wire_scale}
Cw_bare_sl_p bare_sl_p 0 {0.15f*wire_scale}
Cw_bare_sl_n bare_sl_n 0 {0.15f*wire_scale}
Cw_p0 p0 0 {0.15f*wire_scale}
Cw_p1 p1 0 {0.15f*wire_scale}
Cw_p2 p2 0 {0.15f*wire_scale}
Cw_p3 p3 0 {0.15f*wire_scale}
Cw_p4 p4 0 {0.15f*wire_scale}
Cw_p5 p5 0 {0.15f*wire_scale}
Cw_p6 p6 0 {0.15f*wire_scale}
Cw_p7 p7 0 {0.15f*wire_scale}

.control
set noaskquit

* read code 0
* Values pass between analyses as strings, because each op starts a new plot.
op
let level = v(vdd)
set vdd_level = "$&level"
let value = i(vmeter_n) - i(vmeter_p)
set sink_zero = "$&value"
let value = v(eq_p) - v(eq_n)
set input_zero = "$&value"
let value = v(sl_p) - v(sl_n)
set out_zero = "$&value"
let value = (v(eq_p) + v(eq_n) - v(bare_eq_p) - v(bare_eq_n)) / 2
set shift_zero = "$&value"
let value = v(bare_sl_p) - v(bare_sl_n)
set out_bare = "$&value"
let value = (v(eq_p) + v(eq_n)) / 2
set cm_zero = "$&value"

* set bit 0 alone
alter vbit0 dc = $vdd_level
op
let value = i(vmeter_n) - i(vmeter_p)
set sink_bit0 = "$&value"
let value = v(eq_p) - v(eq_n)
set input_bit0 = "$&value"
let value = v(sl_p) - v(sl_n)
set out_bit0 = "$&value"
let value = (v(eq_p) + v(eq_n) - v(bare_eq_p) - v(bare_eq_n)) / 2
set shift_bit0 = "$&value"
alter vbit0 dc = 0

* set bit 1 alone
alter vbit1 dc = $vdd_level
op
let value = i(vmeter_n) - i(vmeter_p)
set sink_bit1 = "$&value"
let value = v(eq_p) - v(eq_n)
set input_bit1 = "$&value"
let value = v(sl_p) - v(sl_n)
set out_bit1 = "$&value"
let value = (v(eq_p) + v(eq_n) - v(bare_eq_p) - v(bare_eq_n)) / 2
set shift_bit1 = "$&value"
alter vbit1 dc = 0

* set bit 2 alone
alter vbit2 dc = $vdd_level
op
let value = i(vmeter_n) - i(vmeter_p)
set sink_bit2 = "$&value"
let value = v(eq_p) - v(eq_n)
set input_bit2 = "$&value"
let value = v(sl_p) - v(sl_n)
set out_bit2 = "$&value"
let value = (v(eq_p) + v(eq_n) - v(bare_eq_p) - v(bare_eq_n)) / 2
set shift_bit2 = "$&value"
alter vbit2 dc = 0

* set bit 3 alone
alter vbit3 dc = $vdd_level
op
let value = i(vmeter_n) - i(vmeter_p)
set sink_bit3 = "$&value"
let value = v(eq_p) - v(eq_n)
set input_bit3 = "$&value"
let value = v(sl_p) - v(sl_n)
set out_bit3 = "$&value"
let value = (v(eq_p) + v(eq_n) - v(bare_eq_p) - v(bare_eq_n)) / 2
set shift_bit3 = "$&value"
alter vbit3 dc = 0

* set bit 4 alone
alter vbit4 dc = $vdd_level
op
let value = i(vmeter_n) - i(vmeter_p)
set sink_bit4 = "$&value"
let value = v(eq_p) - v(eq_n)
set input_bit4 = "$&value"
let value = v(sl_p) - v(sl_n)
set out_bit4 = "$&value"
let value = (v(eq_p) + v(eq_n) - v(bare_eq_p) - v(bare_eq_n)) / 2
set shift_bit4 = "$&value"
alter vbit4 dc = 0

* set bit 5 alone
alter vbit5 dc = $vdd_level
op
let value = i(vmeter_n) - i(vmeter_p)
set sink_bit5 = "$&value"
let value = v(eq_p) - v(eq_n)
set input_bit5 = "$&value"
let value = v(sl_p) - v(sl_n)
set out_bit5 = "$&value"
let value = (v(eq_p) + v(eq_n) - v(bare_eq_p) - v(bare_eq_n)) / 2
set shift_bit5 = "$&value"
alter vbit5 dc = 0

* set bit 6 alone
alter vbit6 dc = $vdd_level
op
let value = i(vmeter_n) - i(vmeter_p)
set sink_bit6 = "$&value"
let value = v(eq_p) - v(eq_n)
set input_bit6 = "$&value"
let value = v(sl_p) - v(sl_n)
set out_bit6 = "$&value"
let value = (v(eq_p) + v(eq_n) - v(bare_eq_p) - v(bare_eq_n)) / 2
set shift_bit6 = "$&value"
alter vbit6 dc = 0

* set the sign bit alone, code -128
alter vbit7 dc = $vdd_level
op
let value = i(vmeter_n) - i(vmeter_p)
set sink_low = "$&value"
let value = v(eq_p) - v(eq_n)
set input_low = "$&value"
let value = v(sl_p) - v(sl_n)
set out_low = "$&value"
let value = (v(eq_p) + v(eq_n) - v(bare_eq_p) - v(bare_eq_n)) / 2
set shift_low = "$&value"
alter vbit7 dc = 0

* set code 127
alter vbit0 dc = $vdd_level
alter vbit1 dc = $vdd_level
alter vbit2 dc = $vdd_level
alter vbit3 dc = $vdd_level
alter vbit4 dc = $vdd_level
alter vbit5 dc = $vdd_level
alter vbit6 dc = $vdd_level
op
let value = i(vmeter_n) - i(vmeter_p)
set sink_high = "$&value"
let value = v(eq_p) - v(eq_n)
set input_high = "$&value"
let value = v(sl_p) - v(sl_n)
set out_high = "$&value"
let value = (v(eq_p) + v(eq_n) - v(bare_eq_p) - v(bare_eq_n)) / 2
set shift_high = "$&value"
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter vbit4 dc = 0
alter vbit5 dc = 0
alter vbit6 dc = 0

* set code -1, one step below the major carry
alter vbit0 dc = $vdd_level
alter vbit1 dc = $vdd_level
alter vbit2 dc = $vdd_level
alter vbit3 dc = $vdd_level
alter vbit4 dc = $vdd_level
alter vbit5 dc = $vdd_level
alter vbit6 dc = $vdd_level
alter vbit7 dc = $vdd_level
op
let value = v(sl_p) - v(sl_n)
set out_carry = "$&value"
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter vbit4 dc = 0
alter vbit5 dc = 0
alter vbit6 dc = 0
alter vbit7 dc = 0

* report the ends and the code-0 offset at the slicer input
let range_neg_mv = ($out_low - $out_zero) * 1e3
let range_pos_mv = ($out_high - $out_zero) * 1e3
let range_near_mv = (-range_neg_mv lt range_pos_mv) * (-range_neg_mv) + (-range_neg_mv ge range_pos_mv) * range_pos_mv
let lsb_mv = ($out_high - $out_low) / 255 * 1e3
let zero_offset_mv = ($out_zero - $out_bare) * 1e3
echo "range_neg_mv = $&range_neg_mv"
echo "range_pos_mv = $&range_pos_mv"
echo "range_near_mv = $&range_near_mv"
echo "lsb_mv = $&lsb_mv"
echo "zero_offset_mv = $&zero_offset_mv"

* report the common-mode shift at the amplifier's input over the codes read
let shift = vector(10)
let shift[0] = $shift_zero
let shift[1] = $shift_bit0
let shift[2] = $shift_bit1
let shift[3] = $shift_bit2
let shift[4] = $shift_bit3
let shift[5] = $shift_bit4
let shift[6] = $shift_bit5
let shift[7] = $shift_bit6
let shift[8] = $shift_low
let shift[9] = $shift_high
let cm_v = $cm_zero
let cm_shift_mv = $shift_zero * 1e3
let cm_shift_max_mv = vecmax(abs(shift)) * 1e3
let cm_spread_mv = (vecmax(shift) - vecmin(shift)) * 1e3
echo "cm_v = $&cm_v"
echo "cm_shift_mv = $&cm_shift_mv"
echo "cm_shift_max_mv = $&cm_shift_max_mv"
echo "cm_spread_mv = $&cm_spread_mv"

* find the span of the codes' sink current
let low_a = $sink_low - $sink_zero
let high_a = $sink_high - $sink_zero
let step_a = (high_a - low_a) / 255
let value = low_a / 2
set half_low = "$&value"
let value = step_a / 2
set half_step = "$&value"
let value = (low_a + 255.25 * step_a) / 2
set half_high = "$&value"

* sweep a test current over the same span at code 0
* The amplifier compresses, so each code's output is read from this transfer at
* its own current rather than from a straight line.
dc itest $half_low $half_high $half_step
let points = length(v(sl_p))
echo "sweep_points = $&points"
let transfer = v(sl_p) - v(sl_n)
let slope = deriv(transfer) / 2
let input = v(eq_p) - v(eq_n)
let slope = deriv(transfer) / deriv(input)

* build every code's amplifier input from the bit weights
* The front end is linear at the amplifier's input, so each bit's share of the
* input adds to the others and the 256 codes follow from the ten operating
* points. The amplifier's compression is then read from the swept transfer.
let u = vector(256)
let weight = vector(8)
let weight[0] = $input_bit0 - $input_zero
let weight[1] = $input_bit1 - $input_zero
let weight[2] = $input_bit2 - $input_zero
let weight[3] = $input_bit3 - $input_zero
let weight[4] = $input_bit4 - $input_zero
let weight[5] = $input_bit5 - $input_zero
let weight[6] = $input_bit6 - $input_zero
let weight[7] = $input_zero - $input_low
let code_input = 0 * u + $input_low
let code_input = code_input + weight[0] * (floor(u / 1) - 2 * floor(u / 2))
let code_input = code_input + weight[1] * (floor(u / 2) - 2 * floor(u / 4))
let code_input = code_input + weight[2] * (floor(u / 4) - 2 * floor(u / 8))
let code_input = code_input + weight[3] * (floor(u / 8) - 2 * floor(u / 16))
let code_input = code_input + weight[4] * (floor(u / 16) - 2 * floor(u / 32))
let code_input = code_input + weight[5] * (floor(u / 32) - 2 * floor(u / 64))
let code_input = code_input + weight[6] * (floor(u / 64) - 2 * floor(u / 128))
let code_input = code_input + weight[7] * (floor(u / 128) - 2 * floor(u / 256))
let out = transfer[0,255] + slope[0,255] * (code_input - input[0,255])

* report the steps against the mean step
let step = out[1,255] - out[0,254]
let mean_step = (out[255] - out[0]) / 255
let dnl = step / mean_step - 1
let dnl_min_lsb = vecmin(dnl)
let dnl_max_lsb = vecmax(dnl)
let monotonic = vecmin(step) gt 0
let compose_error_mv = abs(out[255] - out[0] - ($out_high - $out_low)) * 1e3
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
echo "compose_error_mv = $&compose_error_mv"

* check the major carry from its own two operating points
let dnl_carry_lsb = ($out_zero - $out_carry) / mean_step - 1
echo "dnl_carry_lsb = $&dnl_carry_lsb"
.endc
.end
