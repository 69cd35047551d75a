* Demux, four slicers to sixteen bits at 2 GHz

* one stream pair split to eight bits
.subckt demux_split even odd clk_4g clk_4g_b clk_2g clk_2g_b out0 out1 out2 out3 out4 out5 out6 out7 vdd vss

* split each stream in two at 4 GHz
* The older bit passes three latches and the newer two, so both change on clk_4g rising.
Xeven_4g_older_capture even clk_4g clk_4g_b even_4g_older_capture vdd vss latch
Xeven_4g_older_hold even_4g_older_capture clk_4g_b clk_4g even_4g_older_hold vdd vss latch
Xeven_4g_older_align even_4g_older_hold clk_4g clk_4g_b even_4g_older vdd vss latch
Xeven_4g_newer_capture even clk_4g_b clk_4g even_4g_newer_capture vdd vss latch
Xeven_4g_newer_slave even_4g_newer_capture clk_4g clk_4g_b even_4g_newer vdd vss latch
Xodd_4g_older_capture odd clk_4g clk_4g_b odd_4g_older_capture vdd vss latch
Xodd_4g_older_hold odd_4g_older_capture clk_4g_b clk_4g odd_4g_older_hold vdd vss latch
Xodd_4g_older_align odd_4g_older_hold clk_4g clk_4g_b odd_4g_older vdd vss latch
Xodd_4g_newer_capture odd clk_4g_b clk_4g odd_4g_newer_capture vdd vss latch
Xodd_4g_newer_slave odd_4g_newer_capture clk_4g clk_4g_b odd_4g_newer vdd vss latch

* split again at 2 GHz onto the outputs
* Splitting the older 4 GHz bit gives word bits 0 and 2, the newer gives 1 and 3.
Xeven_2g_a_older_capture even_4g_older clk_2g_b clk_2g even_2g_a_older_capture vdd vss latch
Xeven_2g_a_older_hold even_2g_a_older_capture clk_2g clk_2g_b even_2g_a_older_hold vdd vss latch
Xeven_2g_a_older_align even_2g_a_older_hold clk_2g_b clk_2g out0 vdd vss latch
Xeven_2g_a_newer_capture even_4g_older clk_2g clk_2g_b even_2g_a_newer_capture vdd vss latch
Xeven_2g_a_newer_slave even_2g_a_newer_capture clk_2g_b clk_2g out2 vdd vss latch
Xeven_2g_b_older_capture even_4g_newer clk_2g_b clk_2g even_2g_b_older_capture vdd vss latch
Xeven_2g_b_older_hold even_2g_b_older_capture clk_2g clk_2g_b even_2g_b_older_hold vdd vss latch
Xeven_2g_b_older_align even_2g_b_older_hold clk_2g_b clk_2g out1 vdd vss latch
Xeven_2g_b_newer_capture even_4g_newer clk_2g clk_2g_b even_2g_b_newer_capture vdd vss latch
Xeven_2g_b_newer_slave even_2g_b_newer_capture clk_2g_b clk_2g out3 vdd vss latch
Xodd_2g_a_older_capture odd_4g_older clk_2g_b clk_2g odd_2g_a_older_capture vdd vss latch
Xodd_2g_a_older_hold odd_2g_a_older_capture clk_2g clk_2g_b odd_2g_a_older_hold vdd vss latch
Xodd_2g_a_older_align odd_2g_a_older_hold clk_2g_b clk_2g out4 vdd vss latch
Xodd_2g_a_newer_capture odd_4g_older clk_2g clk_2g_b odd_2g_a_newer_capture vdd vss latch
Xodd_2g_a_newer_slave odd_2g_a_newer_capture clk_2g_b clk_2g out6 vdd vss latch
Xodd_2g_b_older_capture odd_4g_newer clk_2g_b clk_2g odd_2g_b_older_capture vdd vss latch
Xodd_2g_b_older_hold odd_2g_b_older_capture clk_2g clk_2g_b odd_2g_b_older_hold vdd vss latch
Xodd_2g_b_older_align odd_2g_b_older_hold clk_2g_b clk_2g out5 vdd vss latch
Xodd_2g_b_newer_capture odd_4g_newer clk_2g clk_2g_b odd_2g_b_newer_capture vdd vss latch
Xodd_2g_b_newer_slave odd_2g_b_newer_capture clk_2g_b clk_2g out7 vdd vss latch

* wire loads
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
.ends demux_split

.subckt demux d_even d_odd edge_even edge_odd ck_i_p ck_i_n ck_q_p ck_q_n rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_2g vdd vss

* data first rank, mid-window of each data slicer output
Xeven_first_master d_even ck_q_p ck_q_n even_first_master vdd vss latch
Xeven_first_slave even_first_master ck_q_n ck_q_p even_first vdd vss latch
Xodd_first_master d_odd ck_q_n ck_q_p odd_first_master vdd vss latch
Xodd_first_slave odd_first_master ck_q_p ck_q_n odd_first vdd vss latch

* retime both data streams on ck_q_n
* Both are retimed, not the odd stream alone, so that even bit k and odd bit k change together.
* The odd slave is open while ck_q_p is high, as a retime master would be, so it serves as
* both. This keeps the half-period path from ck_q_p to ck_q_n to one latch.
Xeven_retime_master even_first ck_q_p ck_q_n even_retime_master vdd vss latch
Xeven_retime_slave even_retime_master ck_q_n ck_q_p even_retimed vdd vss latch
Xodd_retime_slave odd_first ck_q_n ck_q_p odd_retimed vdd vss latch

* edge first rank, mid-window of each edge slicer output
* The edge slicers decide a quarter period after the data slicers, so their first rank
* runs on ck_i, a quarter period after the data's.
Xedge_even_first_master edge_even ck_i_n ck_i_p edge_even_first_master vdd vss latch
Xedge_even_first_slave edge_even_first_master ck_i_p ck_i_n edge_even_first vdd vss latch
Xedge_odd_first_master edge_odd ck_i_p ck_i_n edge_odd_first_master vdd vss latch
Xedge_odd_first_slave edge_odd_first_master ck_i_n ck_i_p edge_odd_first vdd vss latch

* retime both edge streams on ck_q_n
* They then change with the data streams, so each edge bit leaves in the word of the two
* data bits around it. The even edge bit is held by a latch open while ck_q_p is high,
* because ck_q_n would open the retime slave a period early. The odd edge bit is valid
* from ck_i_n to ck_i_n, and the retime slave closes in the middle of that window.
Xedge_even_retime_master edge_even_first ck_q_p ck_q_n edge_even_retime_master vdd vss latch
Xedge_even_retime_slave edge_even_retime_master ck_q_n ck_q_p edge_even_retimed vdd vss latch
Xedge_odd_retime_slave edge_odd_first ck_q_n ck_q_p edge_odd_retimed vdd vss latch

* divide ck_q_n by two and four
* The 4 GHz divider toggles on ck_q_p rising and the 2 GHz one on clk_4g falling, which puts
* each edge in the middle of the window that it samples. clk_2g comes from the qb output, so
* dout and edge change just after its falling edge.
Xdivide_4g ck_q_p ck_q_n rst_n divided_4g divided_4g_b vdd vss divider
Xdivide_2g divided_4g_b divided_4g rst_n divided_2g_b divided_2g vdd vss divider

* buffer the divided clocks to both split trees
* Each split clock reaches the 20 or 40 latches of both trees through a clock buffer. Driven
* from the divider's own 6-fin outputs, the 2 GHz edges slowed so far that the align ranks
* kept 3.2 ps of hold at tt.
Xbuffer_4g divided_4g clk_4g vdd vss clock_buffer
Xbuffer_4g_b divided_4g_b clk_4g_b vdd vss clock_buffer
Xbuffer_2g divided_2g clk_2g vdd vss clock_buffer
Xbuffer_2g_b divided_2g_b clk_2g_b vdd vss clock_buffer

* split both pairs on the shared clocks
Xdata_split even_retimed odd_retimed clk_4g clk_4g_b clk_2g clk_2g_b
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss demux_split
Xedge_split edge_even_retimed edge_odd_retimed clk_4g clk_4g_b clk_2g clk_2g_b
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 vdd vss demux_split

* wire loads
Cw_even_first_master even_first_master vss {0.15f*wire_scale}
Cw_even_first even_first vss {0.15f*wire_scale}
Cw_odd_first_master odd_first_master vss {0.15f*wire_scale}
Cw_odd_first odd_first vss {0.15f*wire_scale}
Cw_even_retime_master even_retime_master vss {0.15f*wire_scale}
Cw_even_retimed even_retimed vss {0.15f*wire_scale}
Cw_odd_retimed odd_retimed vss {0.15f*wire_scale}
Cw_edge_even_first_master edge_even_first_master vss {0.15f*wire_scale}
Cw_edge_even_first edge_even_first vss {0.15f*wire_scale}
Cw_edge_odd_first_master edge_odd_first_master vss {0.15f*wire_scale}
Cw_edge_odd_first edge_odd_first vss {0.15f*wire_scale}
Cw_edge_even_retime_master edge_even_retime_master vss {0.15f*wire_scale}
Cw_edge_even_retimed edge_even_retimed vss {0.15f*wire_scale}
Cw_edge_odd_retimed edge_odd_retimed vss {0.15f*wire_scale}
Cw_divided_4g divided_4g vss {0.15f*wire_scale}
Cw_divided_4g_b divided_4g_b vss {0.15f*wire_scale}
Cw_divided_2g divided_2g vss {0.15f*wire_scale}
Cw_divided_2g_b divided_2g_b vss {0.15f*wire_scale}
Cw_clk_4g clk_4g vss {0.15f*wire_scale}
Cw_clk_4g_b clk_4g_b vss {0.15f*wire_scale}
Cw_clk_2g_b clk_2g_b vss {0.15f*wire_scale}

* starting state of the buffered clocks, as rst_n low holds the dividers
* Without these guesses the lane's operating point needed source stepping.
.nodeset v(clk_4g)={vdd} v(clk_4g_b)=0 v(clk_2g_b)={vdd} v(clk_2g)=0
.ends demux
