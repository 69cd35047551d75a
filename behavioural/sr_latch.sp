* NAND SR latch behavioural twin

.subckt sr_latch s r q qb vdd vss

* Set on s low, reset on r low, hold on both high
Bstate state vss I=-1e-15*((1-v(state,vss))/(1+exp((v(s,vss)/v(vdd,vss)-0.5)/0.03)) - v(state,vss)/(1+exp((v(r,vss)/v(vdd,vss)-0.5)/0.03)))/2e-12
Cstate state vss 1f
Rstate state vss 1g

* Buffer the state with a finite edge
Bq dq vss V=v(vdd,vss)/(1+exp(-(v(state,vss)-0.5)/0.03))
Bqb dqb vss V=v(vdd,vss)/(1+exp((v(state,vss)-0.5)/0.03))
Rq dq q 2k
Rqb dqb qb 2k
Cq q vss 1f
Cqb qb vss 1f

.ends sr_latch
