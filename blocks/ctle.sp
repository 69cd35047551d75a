* Two-stage CTLE
.subckt ctle in_p in_n out_p out_n code0 code1 code2 code3 mute vdd vss

* stage 1, muted during calibration
Xstage1 in_p in_n mid_p mid_n code0 code1 code2 code3 mute vdd vss ctle_stage

* stage 2, never muted
Xstage2 mid_p mid_n out_p out_n code0 code1 code2 code3 vss vdd vss ctle_stage

* wire loads
Cw_mid_p mid_p vss {0.15f*wire_scale}
Cw_mid_n mid_n vss {0.15f*wire_scale}
.ends ctle
