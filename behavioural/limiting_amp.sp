* limiting amplifier, behavioural twin

.subckt limiting_amp in_p in_n zero scan out_p out_n vdd vss

* input pair gate load
Cin_p in_p vss 3.2f
Cin_n in_n vss 3.2f

* first pole, 40 GHz
Bpole1 vss pole1 I = V(in_p, in_n) * 1m
Rpole1 pole1 vss 1k
Cpole1 pole1 vss 4.0f

* limit to 356 mV with a small-signal gain of 2.77 (8.8 dB)
* This knee fits the transistor DC curve at tt within 4 mV from 0 to 400 mV
* in. A tanh of the same gain and limit misses it by 18 mV.
* In scan mode the gain is 1.46 with a sharper knee at 420 mV, which follows
* the tt scan curve within 10 mV from 0 to 400 mV in.
Bscan scan_on vss V = V(scan, vss) > 0.5 * V(vdd, vss) ? 1 : 0
Rscan scan_on vss 1k
Blimit vss limit I = 1m * (V(scan_on, vss) > 0.5
+ ? 1.459 * V(pole1, vss) / pow(1 + pow(abs(1.459 * V(pole1, vss) / 0.42), 6), 1 / 6)
+ : 2.767 * V(pole1, vss) / pow(1 + pow(abs(2.767 * V(pole1, vss) / 0.356), 3.49), 1 / 3.49))
Rlimit limit vss 1k
Climit limit vss 4.0f

* zero input, 1.3 % of the differential left as at tt
Bzero pass vss V = V(zero, vss) > 0.5 * V(vdd, vss) ? 0.0126 : 1
Rzero pass vss 1k

* resistive-load common mode, 0.23 V below vdd
Bout_p out_p vss V = V(vdd, vss) - 0.226 + 0.5 * V(limit, vss) * V(pass, vss)
Bout_n out_n vss V = V(vdd, vss) - 0.226 - 0.5 * V(limit, vss) * V(pass, vss)

.ends limiting_amp
