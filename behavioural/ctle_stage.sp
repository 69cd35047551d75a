* Behavioural CTLE stage
.subckt ctle_stage in_p in_n out_p out_n code0 code1 code2 code3 mute vdd vss

* input load
Cin_p in_p vss 4f
Cin_n in_n vss 4f

* decode code and mute
Bcode code vss v = (v(code0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(code1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(code2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(code3,vss) > v(vdd,vss)/2 ? 8 : 0)
Bpass pass vss v = v(mute,vss) > v(vdd,vss)/2 ? 0 : 1

* high-pass branch, corner 12 GHz
Bdiff diff vss v = v(in_p,in_n)
Chigh diff high 1p
Rhigh high vss 13.26

* flat path at -2.2 dB plus a code-weighted high-pass
* The weights reproduce the peaking per code of the transistor stage at tt.
Bweight weight vss v = pwl(v(code), 0,0.116, 1,0.487, 2,0.813, 3,1.078, 4,1.296, 5,1.470, 6,1.614, 7,1.731,
+ 8,1.837, 9,1.923, 10,1.999, 11,2.063, 12,2.125, 13,2.175, 14,2.225, 15,2.269)
Bsum sum vss v = v(pass)*(0.774*v(diff) + v(weight)*v(high))

* second pole at 50 GHz
Rpole sum pole 1k
Cpole pole vss 3.183f

* outputs around 0.66 vdd
Bout_p drive_p vss v = 0.66*v(vdd,vss) + v(pole)/2
Bout_n drive_n vss v = 0.66*v(vdd,vss) - v(pole)/2
Rout_p drive_p out_p 50
Rout_n drive_n out_n 50
.ends ctle_stage
