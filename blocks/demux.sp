* Demux, two slicers to eight bits at 2 GHz
.subckt demux d_even d_odd ck_q_p ck_q_n rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 clk_2g vdd vss

* first rank, mid-window of each slicer output
Xeven_first_master d_even ck_q_p ck_q_n even_first_master vdd vss latch
Xeven_first_slave even_first_master ck_q_n ck_q_p even_first vdd vss latch
Xodd_first_master d_odd ck_q_n ck_q_p odd_first_master vdd vss latch
Xodd_first_slave odd_first_master ck_q_p ck_q_n odd_first vdd vss latch

* retime both streams on ck_q_n
* Both are retimed, not the odd stream alone, so that even bit k and odd bit k change together.
* The odd slave is open while ck_q_p is high, as a retime master would be, so it serves as
* both. This keeps the half-period path from ck_q_p to ck_q_n to one latch.
Xeven_retime_master even_first ck_q_p ck_q_n even_retime_master vdd vss latch
Xeven_retime_slave even_retime_master ck_q_n ck_q_p even_retimed vdd vss latch
Xodd_retime_slave odd_first ck_q_n ck_q_p odd_retimed vdd vss latch

* divide ck_q_n by two and four
* The 4 GHz divider toggles on ck_q_p rising and the 2 GHz one on clk_4g falling, which puts
* each edge in the middle of the window that it samples. clk_2g is the qb output, so dout
* changes just after its falling edge.
Xdivide_4g ck_q_p ck_q_n rst_n clk_4g clk_4g_b vdd vss divider
Xdivide_2g clk_4g_b clk_4g rst_n clk_2g_b clk_2g vdd vss divider

* split each stream in two at 4 GHz
* The older bit passes three latches and the newer two, so both change on clk_4g rising.
Xeven_4g_older_capture even_retimed clk_4g clk_4g_b even_4g_older_capture vdd vss latch
Xeven_4g_older_hold even_4g_older_capture clk_4g_b clk_4g even_4g_older_hold vdd vss latch
Xeven_4g_older_align even_4g_older_hold clk_4g clk_4g_b even_4g_older vdd vss latch
Xeven_4g_newer_capture even_retimed clk_4g_b clk_4g even_4g_newer_capture vdd vss latch
Xeven_4g_newer_slave even_4g_newer_capture clk_4g clk_4g_b even_4g_newer vdd vss latch
Xodd_4g_older_capture odd_retimed clk_4g clk_4g_b odd_4g_older_capture vdd vss latch
Xodd_4g_older_hold odd_4g_older_capture clk_4g_b clk_4g odd_4g_older_hold vdd vss latch
Xodd_4g_older_align odd_4g_older_hold clk_4g clk_4g_b odd_4g_older vdd vss latch
Xodd_4g_newer_capture odd_retimed clk_4g_b clk_4g odd_4g_newer_capture vdd vss latch
Xodd_4g_newer_slave odd_4g_newer_capture clk_4g clk_4g_b odd_4g_newer vdd vss latch

* split again at 2 GHz onto dout
* Splitting the older 4 GHz bit gives word bits 0 and 2, the newer gives 1 and 3.
Xeven_2g_a_older_capture even_4g_older clk_2g_b clk_2g even_2g_a_older_capture vdd vss latch
Xeven_2g_a_older_hold even_2g_a_older_capture clk_2g clk_2g_b even_2g_a_older_hold vdd vss latch
Xeven_2g_a_older_align even_2g_a_older_hold clk_2g_b clk_2g dout0 vdd vss latch
Xeven_2g_a_newer_capture even_4g_older clk_2g clk_2g_b even_2g_a_newer_capture vdd vss latch
Xeven_2g_a_newer_slave even_2g_a_newer_capture clk_2g_b clk_2g dout2 vdd vss latch
Xeven_2g_b_older_capture even_4g_newer clk_2g_b clk_2g even_2g_b_older_capture vdd vss latch
Xeven_2g_b_older_hold even_2g_b_older_capture clk_2g clk_2g_b even_2g_b_older_hold vdd vss latch
Xeven_2g_b_older_align even_2g_b_older_hold clk_2g_b clk_2g dout1 vdd vss latch
Xeven_2g_b_newer_capture even_4g_newer clk_2g clk_2g_b even_2g_b_newer_capture vdd vss latch
Xeven_2g_b_newer_slave even_2g_b_newer_capture clk_2g_b clk_2g dout3 vdd vss latch
Xodd_2g_a_older_capture odd_4g_older clk_2g_b clk_2g odd_2g_a_older_capture vdd vss latch
Xodd_2g_a_older_hold odd_2g_a_older_capture clk_2g clk_2g_b odd_2g_a_older_hold vdd vss latch
Xodd_2g_a_older_align odd_2g_a_older_hold clk_2g_b clk_2g dout4 vdd vss latch
Xodd_2g_a_newer_capture odd_4g_older clk_2g clk_2g_b odd_2g_a_newer_capture vdd vss latch
Xodd_2g_a_newer_slave odd_2g_a_newer_capture clk_2g_b clk_2g dout6 vdd vss latch
Xodd_2g_b_older_capture odd_4g_newer clk_2g_b clk_2g odd_2g_b_older_capture vdd vss latch
Xodd_2g_b_older_hold odd_2g_b_older_capture clk_2g clk_2g_b odd_2g_b_older_hold vdd vss latch
Xodd_2g_b_older_align odd_2g_b_older_hold clk_2g_b clk_2g dout5 vdd vss latch
Xodd_2g_b_newer_capture odd_4g_newer clk_2g clk_2g_b odd_2g_b_newer_capture vdd vss latch
Xodd_2g_b_newer_slave odd_2g_b_newer_capture clk_2g_b clk_2g dout7 vdd vss latch

* wire loads
Cw_even_first_master even_first_master vss {0.15f*wire_scale}
Cw_even_first even_first vss {0.15f*wire_scale}
Cw_odd_first_master odd_first_master vss {0.15f*wire_scale}
Cw_odd_first odd_first vss {0.15f*wire_scale}
Cw_even_retime_master even_retime_master vss {0.15f*wire_scale}
Cw_even_retimed even_retimed vss {0.15f*wire_scale}
Cw_odd_retimed odd_retimed vss {0.15f*wire_scale}
Cw_clk_4g clk_4g vss {0.15f*wire_scale}
Cw_clk_4g_b clk_4g_b vss {0.15f*wire_scale}
Cw_clk_2g_b clk_2g_b vss {0.15f*wire_scale}
Cw_even_4g_older_capture even_4g_older_capture vss {0.15f*wire_scale}
Cw_even_4g_older_hold even_4g_older_hold vss {0.15f*wire_scale}
Cw_even_4g_older even_4g_older vss {0.15f*wire_scale}
Cw_even_4g_newer_capture even_4g_newer_capture vss {0.15f*wire_scale}
Cw_even_4g_newer even_4g_newer vss {0.15f*wire_scale}
Cw_odd_4g_older_capture odd_4g_older_capture vss {0.15f*wire_scale}
Cw_odd_4g_older_hold odd_4g_older_hold vss {0.15f*wire_scale}
Cw_odd_4g_older odd_4g_older vss {0.15f*wire_scale}
Cw_odd_4g_newer_capture odd_4g_newer_capture vss {0.15f*wire_scale}
Cw_odd_4g_newer odd_4g_newer vss {0.15f*wire_scale}
Cw_even_2g_a_older_capture even_2g_a_older_capture vss {0.15f*wire_scale}
Cw_even_2g_a_older_hold even_2g_a_older_hold vss {0.15f*wire_scale}
Cw_even_2g_a_newer_capture even_2g_a_newer_capture vss {0.15f*wire_scale}
Cw_even_2g_b_older_capture even_2g_b_older_capture vss {0.15f*wire_scale}
Cw_even_2g_b_older_hold even_2g_b_older_hold vss {0.15f*wire_scale}
Cw_even_2g_b_newer_capture even_2g_b_newer_capture vss {0.15f*wire_scale}
Cw_odd_2g_a_older_capture odd_2g_a_older_capture vss {0.15f*wire_scale}
Cw_odd_2g_a_older_hold odd_2g_a_older_hold vss {0.15f*wire_scale}
Cw_odd_2g_a_newer_capture odd_2g_a_newer_capture vss {0.15f*wire_scale}
Cw_odd_2g_b_older_capture odd_2g_b_older_capture vss {0.15f*wire_scale}
Cw_odd_2g_b_older_hold odd_2g_b_older_hold vss {0.15f*wire_scale}
Cw_odd_2g_b_newer_capture odd_2g_b_newer_capture vss {0.15f*wire_scale}
.ends demux
