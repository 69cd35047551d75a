Angus termination start-up through the DC blocks
.include blocks/ctle.sp

* supply ramp at power-up
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* codes at the top, data mode
Vcode code 0 dc {vdd} pwl(0 0 1u {vdd})
Vmute mute 0 0

* transmitter idle at 0 V, DC blocks discharged
Vtx_p tx_p 0 0
Vtx_n tx_n 0 0
Rtx_p tx_p block_p 50
Rtx_n tx_n block_n 50
Cblock_p block_p pad_p 100n ic=0
Cblock_n block_n pad_n 100n ic=0
Cpad_p pad_p 0 150f
Cpad_n pad_n 0 150f

* termination, then CTLE and path DAC at code 0 as the load
Xterm pad_p pad_n vdd 0 termination
Xctle pad_p pad_n eq_p eq_n code code code code mute vdd 0 ctle
Xpath 0 0 0 0 0 0 0 0 eq_p eq_n vdd 0 path_dac

* wire loads
Cw_pad_p pad_p 0 {0.15f*wire_scale}
Cw_pad_n pad_n 0 {0.15f*wire_scale}
Cw_eq_p eq_p 0 {0.15f*wire_scale}
Cw_eq_n eq_n 0 {0.15f*wire_scale}

.control
set noaskquit

* final centre voltage from the operating point, with the blocks charged
op
let final_vcm = (v(pad_p) + v(pad_n))/2
set final = "$&final_vcm"
echo "final_vcm_v = $&final_vcm"

* power-up from empty blocks, 5 us steps at most
tran 1u 6m 0 5u uic
let vcm = (v(pad_p) + v(pad_n))/2
let outside = abs(vcm - $final) gt 5e-3
let settle_us = vecmax(time*outside)*1e6
echo "settle_us = $&settle_us"
.endc
.end
