* Trim DAC behavioural twin

.subckt trim_dac t0 t1 t2 t3 t4 t5 t6 range sense_p sense_n trim_p trim_n vdd vss

* Decode the two's-complement code
Bcode code vss V=(1/(1+exp(-(v(t0,vss)/v(vdd,vss)-0.5)/0.03)) + 2/(1+exp(-(v(t1,vss)/v(vdd,vss)-0.5)/0.03)) + 4/(1+exp(-(v(t2,vss)/v(vdd,vss)-0.5)/0.03)) + 8/(1+exp(-(v(t3,vss)/v(vdd,vss)-0.5)/0.03)) + 16/(1+exp(-(v(t4,vss)/v(vdd,vss)-0.5)/0.03)) + 32/(1+exp(-(v(t5,vss)/v(vdd,vss)-0.5)/0.03)) - 64/(1+exp(-(v(t6,vss)/v(vdd,vss)-0.5)/0.03)))

* Double the step in the coarse range
Bstep step vss V=2.35m + 2.35m/(1+exp(-(v(range,vss)/v(vdd,vss)-0.5)/0.03))

* Centre on the sensed common mode
Bp dp vss V=0.5*(v(sense_p,vss)+v(sense_n,vss)) + 0.5*v(code,vss)*v(step,vss)
Bn dn vss V=0.5*(v(sense_p,vss)+v(sense_n,vss)) - 0.5*v(code,vss)*v(step,vss)
Rp dp trim_p 20k
Rn dn trim_n 20k
Cp trim_p vss 50f
Cn trim_n vss 50f

.ends trim_dac
