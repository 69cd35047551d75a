* Angus receive lane
.subckt lane pad_p pad_n ck_i_p ck_i_n ck_q_p ck_q_n rst_n
+ code0 code1 code2 code3 mute zero scan
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6
+ tee0 tee1 tee2 tee3 tee4 tee5 tee6 teo0 teo1 teo2 teo3 teo4 teo5 teo6 trim_range
+ path0 path1 path2 path3 path4 path5 path6 path7
+ data_phase0 data_phase1 data_phase2 data_phase3 data_phase4 data_phase5 data_phase6
+ edge_phase0 edge_phase1 edge_phase2 edge_phase3 edge_phase4 edge_phase5 edge_phase6
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_2g vdd vss

* input, equaliser and path offset
Xterm pad_p pad_n vdd vss termination
Xctle pad_p pad_n eq_p eq_n code0 code1 code2 code3 mute vdd vss ctle
Xpath path0 path1 path2 path3 path4 path5 path6 path7 eq_p eq_n vdd vss path_dac
Xla eq_p eq_n zero scan sl_p sl_n vdd vss limiting_amp

* phase interpolators on the four bench phases
Xdata_interp ck_i_p ck_q_p ck_i_n ck_q_n data_phase0 data_phase1 data_phase2 data_phase3 data_phase4
+ data_phase5 data_phase6 ck_data_p ck_data_n vdd vss phase_interp
Xedge_interp ck_i_p ck_q_p ck_i_n ck_q_n edge_phase0 edge_phase1 edge_phase2 edge_phase3 edge_phase4
+ edge_phase5 edge_phase6 ck_edge_p ck_edge_n vdd vss phase_interp

* data slicers
Xeven sl_p sl_n ck_data_p te0 te1 te2 te3 te4 te5 te6 trim_range d_even db_even vdd vss slicer
Xodd sl_p sl_n ck_data_n to0 to1 to2 to3 to4 to5 to6 trim_range d_odd db_odd vdd vss slicer

* edge slicers, a quarter period after the data slicers
Xedge_even sl_p sl_n ck_edge_p tee0 tee1 tee2 tee3 tee4 tee5 tee6 trim_range edge_even edgeb_even vdd vss slicer
Xedge_odd sl_p sl_n ck_edge_n teo0 teo1 teo2 teo3 teo4 teo5 teo6 trim_range edge_odd edgeb_odd vdd vss slicer

* demux
Xdemux d_even d_odd edge_even edge_odd ck_data_p ck_data_n ck_edge_p ck_edge_n rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_2g vdd vss demux

* wire loads
Cw_eq_p eq_p vss {0.15f*wire_scale}
Cw_eq_n eq_n vss {0.15f*wire_scale}
Cw_sl_p sl_p vss {0.15f*wire_scale}
Cw_sl_n sl_n vss {0.15f*wire_scale}
Cw_ck_data_p ck_data_p vss {0.15f*wire_scale}
Cw_ck_data_n ck_data_n vss {0.15f*wire_scale}
Cw_ck_edge_p ck_edge_p vss {0.15f*wire_scale}
Cw_ck_edge_n ck_edge_n vss {0.15f*wire_scale}
Cw_d_even d_even vss {0.15f*wire_scale}
Cw_db_even db_even vss {0.15f*wire_scale}
Cw_d_odd d_odd vss {0.15f*wire_scale}
Cw_db_odd db_odd vss {0.15f*wire_scale}
Cw_edge_even edge_even vss {0.15f*wire_scale}
Cw_edgeb_even edgeb_even vss {0.15f*wire_scale}
Cw_edge_odd edge_odd vss {0.15f*wire_scale}
Cw_edgeb_odd edgeb_odd vss {0.15f*wire_scale}
Cw_pad_p pad_p vss {0.15f*wire_scale}
Cw_pad_n pad_n vss {0.15f*wire_scale}
Cw_dout0 dout0 vss {0.15f*wire_scale}
Cw_dout1 dout1 vss {0.15f*wire_scale}
Cw_dout2 dout2 vss {0.15f*wire_scale}
Cw_dout3 dout3 vss {0.15f*wire_scale}
Cw_dout4 dout4 vss {0.15f*wire_scale}
Cw_dout5 dout5 vss {0.15f*wire_scale}
Cw_dout6 dout6 vss {0.15f*wire_scale}
Cw_dout7 dout7 vss {0.15f*wire_scale}
Cw_edge0 edge0 vss {0.15f*wire_scale}
Cw_edge1 edge1 vss {0.15f*wire_scale}
Cw_edge2 edge2 vss {0.15f*wire_scale}
Cw_edge3 edge3 vss {0.15f*wire_scale}
Cw_edge4 edge4 vss {0.15f*wire_scale}
Cw_edge5 edge5 vss {0.15f*wire_scale}
Cw_edge6 edge6 vss {0.15f*wire_scale}
Cw_edge7 edge7 vss {0.15f*wire_scale}
Cw_clk_2g clk_2g vss {0.15f*wire_scale}
Cw_ck_i_p ck_i_p vss {0.15f*wire_scale}
Cw_ck_i_n ck_i_n vss {0.15f*wire_scale}
Cw_ck_q_p ck_q_p vss {0.15f*wire_scale}
Cw_ck_q_n ck_q_n vss {0.15f*wire_scale}
Cw_data_phase0 data_phase0 vss {0.15f*wire_scale}
Cw_data_phase1 data_phase1 vss {0.15f*wire_scale}
Cw_data_phase2 data_phase2 vss {0.15f*wire_scale}
Cw_data_phase3 data_phase3 vss {0.15f*wire_scale}
Cw_data_phase4 data_phase4 vss {0.15f*wire_scale}
Cw_data_phase5 data_phase5 vss {0.15f*wire_scale}
Cw_data_phase6 data_phase6 vss {0.15f*wire_scale}
Cw_edge_phase0 edge_phase0 vss {0.15f*wire_scale}
Cw_edge_phase1 edge_phase1 vss {0.15f*wire_scale}
Cw_edge_phase2 edge_phase2 vss {0.15f*wire_scale}
Cw_edge_phase3 edge_phase3 vss {0.15f*wire_scale}
Cw_edge_phase4 edge_phase4 vss {0.15f*wire_scale}
Cw_edge_phase5 edge_phase5 vss {0.15f*wire_scale}
Cw_edge_phase6 edge_phase6 vss {0.15f*wire_scale}
.ends lane
