Demux testbench
.include blocks/demux.sp

* supplies, split to read each current
Vdd_demux vdd_demux 0 {vdd}
Vdd_clock_q vdd_clock_q 0 {vdd}
Vdd_clock_i vdd_clock_i 0 {vdd}
Vdd_stimulus vdd_stimulus 0 {vdd}

* bench clocks, 8 GHz behind 50 ohm with 15 ps edges
* ck_i_p crosses mid-rail rising at t0 = 100 ps, the others follow in quadrature.
Vck_i_p source_i_p 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)
Vck_q_p source_q_p 0 pulse(0 {vdd} 123.75p 15p 15p 47.5p 125p)
Vck_i_n source_i_n 0 pulse({vdd} 0 92.5p 15p 15p 47.5p 125p)
Vck_q_n source_q_n 0 pulse({vdd} 0 123.75p 15p 15p 47.5p 125p)
Rck_i_p source_i_p pin_i_p 50
Rck_q_p source_q_p pin_q_p 50
Rck_i_n source_i_n pin_i_n 50
Rck_q_n source_q_n pin_q_n 50

* clock buffers
Xbuffer_i_p pin_i_p ck_i_p vdd_clock_i 0 clock_buffer
Xbuffer_i_n pin_i_n ck_i_n vdd_clock_i 0 clock_buffer
Xbuffer_q_p pin_q_p ck_q_p vdd_clock_q 0 clock_buffer
Xbuffer_q_n pin_q_n ck_q_n vdd_clock_q 0 clock_buffer

* two StrongARM clock inputs on each slicer phase
Cslicers_i_p ck_i_p 0 15f
Cslicers_i_n ck_i_n 0 15f

* slicer outputs
* Each pattern passes through its own clock_buffer with the slicer clock load, so it moves
* with the buffered ck_i_p and ck_i_n edges over corners. A transition sits 15 ps (early) or
* 40 ps (late) after its slicer edge, which is the valid window of 40 ps to 140 ps of an SR
* output. The patterns are PRBS7 split into even and odd bits.
Vdata_even source_even 0 pwl(
+ 0.00p {vdd} 7.50p {vdd} 22.50p 0 132.50p 0 147.50p {vdd} 382.50p {vdd} 397.50p 0 507.50p 0
+ 522.50p {vdd} 607.50p {vdd} 622.50p 0 757.50p 0 772.50p {vdd} 982.50p {vdd} 997.50p 0
+ 1132.50p 0 1147.50p {vdd} 1632.50p {vdd} 1647.50p 0 1732.50p 0 1747.50p {vdd} 2007.50p {vdd}
+ 2022.50p 0 2382.50p 0 2397.50p {vdd} 2632.50p {vdd} 2647.50p 0 2757.50p 0 2772.50p {vdd}
+ 2857.50p {vdd} 2872.50p 0 3132.50p 0 3147.50p {vdd} 3232.50p {vdd} 3247.50p 0 3382.50p 0
+ 3397.50p {vdd} 3757.50p {vdd} 3772.50p 0 3882.50p 0 3897.50p {vdd} 4257.50p {vdd} 4272.50p 0
+ 4507.50p 0 4522.50p {vdd} 4732.50p {vdd} 4747.50p 0 5007.50p 0 5022.50p {vdd}
+ )
Vdata_odd source_odd 0 pwl(
+ 0.00p 0 195.00p 0 210.00p {vdd} 445.00p {vdd} 460.00p 0 945.00p 0 960.00p {vdd} 1045.00p {vdd}
+ 1060.00p 0 1195.00p 0 1210.00p {vdd} 1320.00p {vdd} 1335.00p 0 1695.00p 0 1710.00p {vdd}
+ 2170.00p {vdd} 2185.00p 0 2445.00p 0 2460.00p {vdd} 2545.00p {vdd} 2560.00p 0 2920.00p 0
+ 2935.00p {vdd} 3070.00p {vdd} 3085.00p 0 3195.00p 0 3210.00p {vdd} 3445.00p {vdd} 3460.00p 0
+ 3670.00p 0 3685.00p {vdd} 4045.00p {vdd} 4060.00p 0 4195.00p 0 4210.00p {vdd} 4320.00p {vdd}
+ 4335.00p 0 4420.00p 0 4435.00p {vdd} 4570.00p {vdd} 4585.00p 0 4795.00p 0 4810.00p {vdd}
+ )
Rdata_even source_even pin_even 50
Rdata_odd source_odd pin_odd 50
Xslicer_even pin_even d_even vdd_stimulus 0 clock_buffer
Xslicer_odd pin_odd d_odd vdd_stimulus 0 clock_buffer
Cslicer_even d_even 0 15f
Cslicer_odd d_odd 0 15f

* reset, released mid-cycle after 0.5 ns
Vrst rst_n 0 pwl(0 0 0.53n 0 0.545n {vdd})

* demux
Xdemux d_even d_odd ck_q_p ck_q_n rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 clk_2g vdd_demux 0 demux

* logic inputs on dout and clk_2g
Cdout0 dout0 0 1f
Cdout1 dout1 0 1f
Cdout2 dout2 0 1f
Cdout3 dout3 0 1f
Cdout4 dout4 0 1f
Cdout5 dout5 0 1f
Cdout6 dout6 0 1f
Cdout7 dout7 0 1f
Cclk_2g clk_2g 0 2f

* wire loads of the nets joined here
Cw_pin_i_p pin_i_p 0 {0.15f*wire_scale}
Cw_pin_i_n pin_i_n 0 {0.15f*wire_scale}
Cw_pin_q_p pin_q_p 0 {0.15f*wire_scale}
Cw_pin_q_n pin_q_n 0 {0.15f*wire_scale}
Cw_ck_i_p ck_i_p 0 {0.15f*wire_scale}
Cw_ck_i_n ck_i_n 0 {0.15f*wire_scale}
Cw_ck_q_p ck_q_p 0 {0.15f*wire_scale}
Cw_ck_q_n ck_q_n 0 {0.15f*wire_scale}
Cw_pin_even pin_even 0 {0.15f*wire_scale}
Cw_pin_odd pin_odd 0 {0.15f*wire_scale}
Cw_d_even d_even 0 {0.15f*wire_scale}
Cw_d_odd d_odd 0 {0.15f*wire_scale}
Cw_rst_n rst_n 0 {0.15f*wire_scale}
Cw_dout0 dout0 0 {0.15f*wire_scale}
Cw_dout1 dout1 0 {0.15f*wire_scale}
Cw_dout2 dout2 0 {0.15f*wire_scale}
Cw_dout3 dout3 0 {0.15f*wire_scale}
Cw_dout4 dout4 0 {0.15f*wire_scale}
Cw_dout5 dout5 0 {0.15f*wire_scale}
Cw_dout6 dout6 0 {0.15f*wire_scale}
Cw_dout7 dout7 0 {0.15f*wire_scale}
Cw_clk_2g clk_2g 0 {0.15f*wire_scale}

.tran 1p 5n

.control
run

* mid-rail threshold and window
let half = mean(v(vdd_demux))/2
let start = 1.5n
let stop = 5n
let period = 125p

* pick the data nodes, sampling clocks and edges of every rank
set labels = ( first_even first_odd retime_even retime_odd align_retime_odd split_4g_even split_4g_odd align_4g_even align_4g_odd split_2g_even_older split_2g_even_newer split_2g_odd_older split_2g_odd_newer align_2g_even_older align_2g_even_newer align_2g_odd_older align_2g_odd_newer stimulus_even stimulus_odd )
set datas = ( d_even d_odd xdemux.even_first xdemux.odd_first_master xdemux.odd_first xdemux.even_retimed xdemux.odd_retimed xdemux.even_4g_older_hold xdemux.odd_4g_older_hold xdemux.even_4g_older xdemux.even_4g_newer xdemux.odd_4g_older xdemux.odd_4g_newer xdemux.even_2g_a_older_hold xdemux.even_2g_b_older_hold xdemux.odd_2g_a_older_hold xdemux.odd_2g_b_older_hold d_even d_odd )
set clocks = ( ck_q_n ck_q_p ck_q_n ck_q_n ck_q_p xdemux.clk_4g xdemux.clk_4g xdemux.clk_4g xdemux.clk_4g xdemux.clk_2g_b xdemux.clk_2g_b xdemux.clk_2g_b xdemux.clk_2g_b xdemux.clk_2g_b xdemux.clk_2g_b xdemux.clk_2g_b xdemux.clk_2g_b ck_i_p ck_i_n )
set edges = ( rise rise rise rise rise cross cross fall fall cross cross cross cross fall fall fall fall rise rise )
* count rising (1), falling (2) or both (3) edges
set modes = ( 1 1 1 1 1 3 3 2 2 3 3 3 3 2 2 2 2 1 1 )

let setup_margin_min_ps = 1e6
let hold_margin_min_ps = 1e6
let check = 1
repeat 19
  set label = $labels[$&check]
  set data = $datas[$&check]
  set clock = $clocks[$&check]
  set edge = $edges[$&check]
  let mode = $modes[$&check]

  * list the data crossings
  let level = v($data) gt half
  let last = length(level) - 1
  let step = level[1,last] - level[0,last-1]
  let count = mean(abs(step))*length(step)
  let crossings = vector(count + 1)
  let k = 1
  while k le count
    meas tran found when v($data)=$&half cross=$&k > /dev/null
    let crossings[k-1] = found
    let k = k + 1
  end

  * count the sampling edges
  let level = v($clock) gt half
  let step = level[1,last] - level[0,last-1]
  let edge_count = mean(abs(step) + step)*length(step)/2
  if mode eq 2
    let edge_count = mean(abs(step) - step)*length(step)/2
  end
  if mode eq 3
    let edge_count = mean(abs(step))*length(step)
  end

  * walk both lists for the closest crossing on each side of every edge
  let setup = 1
  let hold = 1
  let pointer = 0
  let k = 1
  while k le edge_count
    meas tran sample when v($clock)=$&half $edge=$&k > /dev/null
    if sample ge start
      while pointer lt count
        let next = crossings[pointer]
        if next gt sample
          break
        end
        let pointer = pointer + 1
      end
      if pointer gt 0
        let before = crossings[pointer - 1]
        let setup = min(setup, sample - before)
      end
      if pointer lt count
        let after = crossings[pointer]
        let hold = min(hold, after - sample)
      end
    end
    let k = k + 1
  end

  * report in ps, negative when a node never moves
  if setup ge 1
    let setup = -1
  end
  if hold ge 1
    let hold = -1
  end
  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  if check le 17
    echo "setup_{$label}_ps = $&setup_ps"
    echo "hold_{$label}_ps = $&hold_ps"
    let setup_margin_min_ps = min(setup_margin_min_ps, setup_ps)
    let hold_margin_min_ps = min(hold_margin_min_ps, hold_ps)
  else
    let valid_from_ps = period*1e12 - setup_ps
    let valid_to_ps = period*1e12 + hold_ps
    echo "{$label}_valid_from_ps = $&valid_from_ps"
    echo "{$label}_valid_to_ps = $&valid_to_ps"
  end
  let check = check + 1
end

* report the worst margins over every rank
echo "setup_margin_min_ps = $&setup_margin_min_ps"
echo "hold_margin_min_ps = $&hold_margin_min_ps"

* dout against the falling edge of clk_2g
let level = v(clk_2g) gt half
let last = length(level) - 1
let step = level[1,last] - level[0,last-1]
let fall_count = mean(abs(step) - step)*length(step)/2
let rise_count = mean(abs(step) + step)*length(step)/2
let falls = vector(fall_count + 1)
let k = 1
while k le fall_count
  meas tran found when v(clk_2g)=$&half fall=$&k > /dev/null
  let falls[k-1] = found
  let k = k + 1
end
let delay_min = 1
let delay_max = -1
foreach bit 0 1 2 3 4 5 6 7
  let level = v(dout{$bit}) gt half
  let step = level[1,last] - level[0,last-1]
  let count = mean(abs(step))*length(step)
  let pointer = 0
  let k = 1
  while k le count
    meas tran found when v(dout{$bit})=$&half cross=$&k > /dev/null
    if found ge start
      while pointer lt fall_count
        let next = falls[pointer]
        if next gt found
          break
        end
        let pointer = pointer + 1
      end
      if pointer gt 0
        let before = falls[pointer - 1]
        let delay_min = min(delay_min, found - before)
        let delay_max = max(delay_max, found - before)
      end
    end
    let k = k + 1
  end
end
if delay_max lt 0
  let delay_min = -1
  let delay_max = -1
end
let dout_delay_min_ps = delay_min*1e12
let dout_delay_max_ps = delay_max*1e12
echo "dout_delay_min_ps = $&dout_delay_min_ps"
echo "dout_delay_max_ps = $&dout_delay_max_ps"

* read the sent bits at the middle of each source window
* The patterns start 1.5 ns into their streams, at bit 11, so the bits before it
* are never read and the latency search starts there.
let sent_count = 50
let sent_even = vector(sent_count)
let sent_odd = vector(sent_count)
let skipped = 1.5n
let first_bit = 11
let k = first_bit
while k lt sent_count
  let when_even = 100p + k*period + 90p - skipped
  let when_odd = when_even + 62.5p
  meas tran found find v(source_even) at=$&when_even > /dev/null
  let sent_even[k] = found gt half
  meas tran found find v(source_odd) at=$&when_odd > /dev/null
  let sent_odd[k] = found gt half
  let k = k + 1
end

* read the words on clk_2g rising, as the logic does
let words = vector(rise_count + 1)
let word_count = 0
let received = vector(8*(rise_count + 1))
let k = 1
while k le rise_count
  meas tran sample when v(clk_2g)=$&half rise=$&k > /dev/null
  if sample ge start
    let bit = 0
    foreach pin 0 1 2 3 4 5 6 7
      meas tran found find v(dout{$pin}) at=$&sample > /dev/null
      let received[8*word_count + bit] = found gt half
      let bit = bit + 1
    end
    let word_count = word_count + 1
  end
  let k = k + 1
end

* find the latency that fits best and count the bits that still differ
let order_errors = 8*word_count
let best_offset = -1
let offset = first_bit
while offset + 4*word_count le sent_count
  let errors = 0
  let word = 0
  while word lt word_count
    let bit = 0
    while bit lt 4
      let index = offset + 4*word + bit
      let errors = errors + abs(received[8*word + bit] - sent_even[index])
      let errors = errors + abs(received[8*word + 4 + bit] - sent_odd[index])
      let bit = bit + 1
    end
    let word = word + 1
  end
  if errors lt order_errors
    let order_errors = errors
    let best_offset = offset
  end
  let offset = offset + 1
end
if word_count lt 4
  let order_errors = 999
end
echo "order_errors = $&order_errors"
echo "words_checked = $&word_count"
echo "latency_bits = $&best_offset"

* supply currents and clock buffer delays
meas tran found avg i(vdd_demux) from=$&start to=$&stop > /dev/null
let demux_current_ua = -1e6*found
echo "demux_current_ua = $&demux_current_ua"
meas tran found avg i(vdd_clock_q) from=$&start to=$&stop > /dev/null
let clock_buffer_q_current_ua = -0.5e6*found
echo "clock_buffer_q_current_ua = $&clock_buffer_q_current_ua"
meas tran found avg i(vdd_clock_i) from=$&start to=$&stop > /dev/null
let clock_buffer_i_current_ua = -0.5e6*found
echo "clock_buffer_i_current_ua = $&clock_buffer_i_current_ua"
foreach name q_n i_p
  meas tran found trig v(pin_{$name}) val=$&half rise=8 targ v(ck_{$name}) val=$&half rise=8 > /dev/null
  let delay_ps = found*1e12
  echo "clock_buffer_{$name}_rise_ps = $&delay_ps"
  meas tran found trig v(pin_{$name}) val=$&half fall=8 targ v(ck_{$name}) val=$&half fall=8 > /dev/null
  let delay_ps = found*1e12
  echo "clock_buffer_{$name}_fall_ps = $&delay_ps"
end
.endc
.end
