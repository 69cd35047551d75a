* Input termination
.subckt termination pad_p pad_n vdd vss

* legs, 100 ohm differential
Rleg_p pad_p tap {50*res_scale}
Rleg_n pad_n tap {50*res_scale}

* common-mode divider, 40 uA and 0.475 V at 0.70 V
Rupper vdd tap {5.625k*res_scale}
Rlower tap vss {11.875k*res_scale}

* decoupling
Cdecouple tap vss {2p*cap_scale}

* wire loads
Cw_tap tap vss {0.15f*wire_scale}
.ends termination
