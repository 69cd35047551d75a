* Clock buffer
.subckt clock_buffer in out vdd vss

* two inverters, so out follows in
Nap mid in vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07  $ about 2 fF on the 50 ohm pin, 0.1 ps
Nan mid in vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07
Nbp out mid vdd vdd pmos_lvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=2.176e-06 pdej=2.176e-06  $ 0.34 ps/fF from 5 to 25 fF, tt sweep
Nbn out mid vss vss nmos_lvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=2.176e-06 pdej=2.176e-06

* wire load
Cw_mid mid vss {0.15f*wire_scale}
.ends clock_buffer
