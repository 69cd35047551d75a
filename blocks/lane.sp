* Angus receive lane
.subckt lane pad_p pad_n ck_i_p ck_i_n ck_q_p ck_q_n rst_n
+ code0 code1 code2 code3 mute zero scan
+ te0 te1 te2 te3 te4 te5 te6 to0 to1 to2 to3 to4 to5 to6 trim_range
+ path0 path1 path2 path3 path4 path5 path6 path7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 clk_2g vdd vss

* input, equaliser and path offset
Xterm pad_p pad_n vdd vss termination
Xctle pad_p pad_n eq_p eq_n code0 code1 code2 code3 mute vdd vss ctle
Xpath path0 path1 path2 path3 path4 path5 path6 path7 eq_p eq_n vdd vss path_dac
Xla eq_p eq_n zero scan sl_p sl_n vdd vss limiting_amp

* clock buffers
Xbuf_i_p ck_i_p ck_even vdd vss clock_buffer
Xbuf_i_n ck_i_n ck_odd vdd vss clock_buffer
Xbuf_q_p ck_q_p ckq_p vdd vss clock_buffer
Xbuf_q_n ck_q_n ckq_n vdd vss clock_buffer

* slicers
Xeven sl_p sl_n ck_even te0 te1 te2 te3 te4 te5 te6 trim_range d_even db_even vdd vss slicer
Xodd sl_p sl_n ck_odd to0 to1 to2 to3 to4 to5 to6 trim_range d_odd db_odd vdd vss slicer

* demux
Xdemux d_even d_odd ckq_p ckq_n rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 clk_2g vdd vss demux

* wire loads
Cw_eq_p eq_p vss {0.15f*wire_scale}
Cw_eq_n eq_n vss {0.15f*wire_scale}
Cw_sl_p sl_p vss {0.15f*wire_scale}
Cw_sl_n sl_n vss {0.15f*wire_scale}
Cw_ck_even ck_even vss {0.15f*wire_scale}
Cw_ck_odd ck_odd vss {0.15f*wire_scale}
Cw_ckq_p ckq_p vss {0.15f*wire_scale}
Cw_ckq_n ckq_n vss {0.15f*wire_scale}
Cw_d_even d_even vss {0.15f*wire_scale}
Cw_db_even db_even vss {0.15f*wire_scale}
Cw_d_odd d_odd vss {0.15f*wire_scale}
Cw_db_odd db_odd vss {0.15f*wire_scale}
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
Cw_clk_2g clk_2g vss {0.15f*wire_scale}
Cw_ck_i_p ck_i_p vss {0.15f*wire_scale}
Cw_ck_i_n ck_i_n vss {0.15f*wire_scale}
Cw_ck_q_p ck_q_p vss {0.15f*wire_scale}
Cw_ck_q_n ck_q_n vss {0.15f*wire_scale}
.ends lane
