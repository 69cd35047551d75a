* Slicer with offset trim

.subckt slicer in_p in_n clk t0 t1 t2 t3 t4 t5 t6 range q qb vdd vss

* Trim DAC
Xtrim t0 t1 t2 t3 t4 t5 t6 range in_p in_n trim_p trim_n vdd vss trim_dac

* StrongARM, outputs precharged high
Xsample in_p in_n trim_p trim_n clk decide_p decide_n vdd vss strongarm

* SR latch, active-low set from the falling side
* decide_n falls when in_p wins, so it sets q.
Xhold decide_n decide_p q qb vdd vss sr_latch

* Wire loads
Cw_trim_p trim_p vss {0.15f*wire_scale}
Cw_trim_n trim_n vss {0.15f*wire_scale}
Cw_decide_p decide_p vss {0.15f*wire_scale}
Cw_decide_n decide_n vss {0.15f*wire_scale}

.ends slicer
