* StrongARM behavioural twin

.subckt strongarm in_p in_n trim_p trim_n clk out_p out_n vdd vss

* Delay the clock
* The RC stands for the delay from the clock pin to the tail current.
Bck ckr vss V=v(clk,vss)/v(vdd,vss)
Rck ckr ckd 5k
Cck ckd vss 1f
Cw_ckd ckd vss 0.15f

* Track while reset, hold while evaluating
* The trim pair has 0.7 of the input pair's gain.
Bsample held vss I=-1e-3*(v(in_p,in_n)+0.7*v(trim_p,trim_n)-v(held,vss))/(1+exp((v(ckd,vss)-0.5)/0.02))
Csample held vss 0.5f
Rsample held vss 1g

* Regenerate while evaluating, clear in reset
Bgrow grow vss I=-1e-15*((0.83*v(held,vss)+v(grow,vss))/3.5e-12*(1-v(grow,vss)*v(grow,vss))/(1+exp(-(v(ckd,vss)-0.5)/0.02)) - v(grow,vss)/0.5e-12/(1+exp((v(ckd,vss)-0.5)/0.02)))
Cgrow grow vss 1f
Rgrow grow vss 1g

* Drive the precharged outputs
* out_n falls when in_p wins, out_p when in_n wins.
Bout_p dp vss V=v(vdd,vss)/(1+exp((-v(grow,vss)-0.5)/0.05))
Bout_n dn vss V=v(vdd,vss)/(1+exp((v(grow,vss)-0.5)/0.05))
Rout_p dp out_p 2k
Rout_n dn out_n 2k

.ends strongarm
