Angus input return loss at the pads
.include blocks/ctle.sp

.param code_bit0=0 code_bit1=0 code_bit2=0 code_bit3=0

* supplies
Vdd vdd 0 {vdd}

* code levels, data mode
Vcode0 code0 0 {code_bit0*vdd}
Vcode1 code1 0 {code_bit1*vdd}
Vcode2 code2 0 {code_bit2*vdd}
Vcode3 code3 0 {code_bit3*vdd}
Vmute mute 0 0

* differential port, 100 ohm reference, behind the DC blocks
Vport_p port_p 0 dc 0 ac 0.5
Vport_n port_n 0 dc 0 ac -0.5
Rport_p port_p block_p 50
Rport_n port_n block_n 50
Cblock_p block_p pad_p 100n
Cblock_n block_n pad_n 100n
Cpad_p pad_p 0 150f
Cpad_n pad_n 0 150f

* termination, CTLE, path DAC at code 0 and the load
Xterm pad_p pad_n vdd 0 termination
Xctle pad_p pad_n eq_p eq_n code0 code1 code2 code3 mute vdd 0 ctle
Xpath 0 0 0 0 0 0 0 0 eq_p eq_n vdd 0 path_dac
Xla eq_p eq_n 0 0 la_p la_n vdd 0 limiting_amp

* wire loads
Cw_pad_p pad_p 0 {0.15f*wire_scale}
Cw_pad_n pad_n 0 {0.15f*wire_scale}
Cw_eq_p eq_p 0 {0.15f*wire_scale}
Cw_eq_n eq_n 0 {0.15f*wire_scale}
Cw_la_p la_p 0 {0.15f*wire_scale}
Cw_la_n la_n 0 {0.15f*wire_scale}

.control
set noaskquit

* Zdd at the pads from the port current, then Sdd11 against 100 ohm
set worst = -1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4) % 2
  let bit3 = floor($code/8) % 2
  alterparam code_bit0 = $&bit0
  alterparam code_bit1 = $&bit1
  alterparam code_bit2 = $&bit2
  alterparam code_bit3 = $&bit3
  reset
  ac dec 50 1e6 8e9
  let current = (v(port_p) - v(block_p))/50
  let zdd = v(pad_p, pad_n)/current
  let sdd11 = db((zdd - 100)/(zdd + 100))
  let code_worst = vecmax(sdd11)
  echo "sdd11_db_code$code = $&code_worst"
  let overall = $worst
  if code_worst gt overall
    let overall = code_worst
  end
  set worst = "$&overall"
end
echo "sdd11_db = $worst"
.endc
.end
