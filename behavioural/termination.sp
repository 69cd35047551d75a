* Behavioural termination
.subckt termination pad_p pad_n vdd vss

* legs to the centre tap
Rleg_p pad_p tap {50*res_scale}
Rleg_n pad_n tap {50*res_scale}

* centre tap source, with the divider's Thevenin resistance
Bvcm source vss v = 0.6786*v(vdd,vss)
Rsource source tap {3.82k*res_scale}
Cdecouple tap vss {2p*cap_scale}
.ends termination
