* seqcells: sequencer as kit standard cells clocked by the phase generator, break-before-make over two conversions

* The kit-cell sequencer is plain logic, and reltol 1e-3 moved the least break-to-make time by
* 0.2 ns at tt for half the CPU time of 1e-4. With KLU the operating point at slow_cold takes
* seconds, where the default solver had not found it after two minutes.
.option reltol=1e-3 klu itl4=40
.include build/sar_logic/sar_logic_cells.spice

* supply, clock, reset and test
* The run starts from the operating point with reset held low, which sets every flip-flop. A supply
* ramp from zero with uic wakes every cell at once near threshold inside one 2 ns step, and Newton
* then stalls on CLK or RST_N (seen at tt and slow_cold). Power-up is covered by the converter benches.
Vdd vdd 0 {vdd}
* The inputs come straight from the bench sources. Behind a series resistor the run stopped on
* "timestep too small" on CLK or RST_N at slow_cold, somewhere between 50 ns and 1.5 us.
Vclk clk 0 pulse(0 {vdd} 15n 0.2n 0.2n 31.05n 62.5n)
Cclk clk 0 5f $ estimated clock wire
Vrst rst_n 0 pwl(0 0 5n 0 5.2n {vdd})
Vtest test 0 0

* decisions
* The edge at 15 ns enters cycle 14, so conversion n (0, 1) enters cycle c at 140 ns + (c + 16n) * 62.5 ns.
* DEC moves 40 ns into cycles 6 to 13, after the PH2 strobe, as the latch output would. The first
* conversion plays 10110010 (code 178) and the second its complement 01001101 (code 77), so every
* step takes both the straight and the crossed path.
Vdec dec 0 pwl(0 0 555n 0 555.1n {vdd} 617.5n {vdd} 617.6n 0 680n 0 680.1n {vdd}
+ 805n {vdd} 805.1n 0 930n 0 930.1n {vdd} 992.5n {vdd} 992.6n 0
+ 1617.5n 0 1617.6n {vdd} 1680n {vdd} 1680.1n 0 1805n 0 1805.1n {vdd} 1930n {vdd} 1930.1n 0
+ 1992.5n 0 1992.6n {vdd})

Xphase vdd 0 clk ph1 ph2 phase_gen
Xseq vdd 0 clk ph1 rst_n test dec trk flp top ce0 cs1 cs2 cs3 cs4 cs5 cs6 cs7
+ cx1 cx2 cx3 cx4 cx5 cx6 cx7 rst hl1 hl2 hl3 hl4 hl5 hl6 hl7 hl8 chg gpar sh1 sh2 sh3 sh4 sh5 sh6 sh7 xs1 xs2 xs3 xs4 xs5 xs6 xs7
+ xx1 xx2 xx3 xx4 xx5 xx6 xx7 pen d0 d1 d2 d3 d4 d5 d6 d7 eoc sar_logic

* clock loads
Cph1 ph1 0 20f $ estimated wire, as in sar_adc
Cph2 ph2 0 18f $ estimated latch clock gates (4 um) and wire

* switch control loads: the first inverter of each driver in the blocks and its wire
.include benches/control_loads.sp

* code outputs
Cd0 d0 0 10f $ estimated wire
Cd1 d1 0 10f $ estimated wire
Cd2 d2 0 10f $ estimated wire
Cd3 d3 0 10f $ estimated wire
Cd4 d4 0 10f $ estimated wire
Cd5 d5 0 10f $ estimated wire
Cd6 d6 0 10f $ estimated wire
Cd7 d7 0 10f $ estimated wire
Ceoc eoc 0 10f $ estimated wire

.control
set controls = ( trk flp top ce0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cx1 cx2 cx3 cx4 cx5 cx6 cx7 rst hl1 hl2 hl3 hl4 hl5 hl6 hl7 hl8 chg gpar sh1 sh2 sh3 sh4 sh5 sh6 sh7 xs1 xs2 xs3 xs4 xs5 xs6 xs7 xx1 xx2 xx3 xx4 xx5 xx6 xx7 pen )

save v(vdd) v(clk) v(ph1) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(eoc)
foreach name $controls
  save v($name)
end
* RST and CHG are on over the same cycles, so Yosys keeps only registers 23 for both and drops 31.
let flop = 0
while flop lt 50
  if flop eq 31
    let flop = 32
  end
  save v(xseq.break_q_$&flop) v(xseq.make_q_$&flop)
  let flop = flop + 1
end

tran 0.1n 2080n 0 2n
set raw = $curplot

* The state checks read a copy on a uniform 0.1 ns grid by index, and edges are timed on the raw points.
linearize
set grid = $curplot
setplot $raw
let step = 0.1n

meas tran vsupply find v(vdd) at=10n
let half = vsupply / 2

* Decision patterns, d0 = 1 then d1..d8
compose first_pattern values 1 1 0 1 1 0 0 1 0
compose second_pattern values 1 0 1 0 0 1 1 0 1
compose share_first values 1 3 5 7 9 11 12
compose share_last values 2 4 6 8 10 11 12
compose hold_last values 6 7 8 9 10 11 12 12

let expect = vector(51) * 0
let expect_before = expect
let min_gap = 1
let gap_count = 0
let late_makes = 0
let early_makes = 0
let state_errors = 0
let lost = 0
let ph1_delay = 1
let break_clk_q = 0
let make_slack = 1
let make_clk_q = 0

let edge = 1
while edge le 33
  let cycle = (edge + 13) % 16
  if edge ge 19
    let pattern = second_pattern
  else
    let pattern = first_pattern
  end

  * expected switch state in the cycle being entered
  let expect_before = expect
  let expect[0] = cycle le 5
  let expect[1] = cycle ge 6
  let expect[2] = cycle le 5
  let expect[3] = cycle eq 6
  let expect[18] = (cycle ge 14) | (cycle eq 0)
  let expect[27] = (cycle ge 14) | (cycle eq 0)
  let expect[28] = (cycle ge 14) | (cycle le 2)
  let expect[50] = (cycle ge 4) & (cycle le 13)
  let k = 1
  while k le 8
    let expect[18 + k] = (cycle ge 14) | (cycle le hold_last[k - 1])
    let k = k + 1
  end
  let k = 1
  while k le 7
    let expect[3 + k] = (cycle eq 6 + k) & (pattern[k] eq 1)
    let expect[10 + k] = (cycle eq 6 + k) & (pattern[k] eq 0)
    let expect[28 + k] = (cycle ge share_first[k - 1]) & (cycle le share_last[k - 1])
    let held = (cycle ge 6 + k) & (cycle le 13)
    let expect[35 + k] = held & (pattern[k - 1] eq pattern[k])
    let expect[42 + k] = held & (pattern[k - 1] ne pattern[k])
    let k = k + 1
  end

  * CLK and PH1 edges
  let nominal = 15n + (edge - 1) * 62.5n
  let window_start = nominal - 1n
  let window_end = nominal + 2n
  let clock_time = -1
  meas tran clock_time when v(clk)=half rise=1 from=$&window_start to=$&window_end
  if clock_time lt 0
    let lost = lost + 1
    let clock_time = nominal + 0.1n
  end
  let index_before = floor((clock_time - 2n) / step + 0.5)
  let index_mid = floor((clock_time + 30n) / step + 0.5)
  let index_after = floor((clock_time + 55n) / step + 0.5)
  let time_before = clock_time - 2n
  let time_mid = clock_time + 30n
  let time_after = clock_time + 55n
  let phase_time = -1
  let phase_low = {$grid}.v(ph1)[index_before] lt half
  let phase_high = {$grid}.v(ph1)[index_mid] gt half
  if phase_low & phase_high
    meas tran phase_time when v(ph1)=half rise=1 from=$&clock_time to=$&time_mid
  end
  if phase_time lt 0
    let lost = lost + 1
    let phase_time = clock_time
  end
  let ph1_delay = min(ph1_delay, phase_time - clock_time)

  * switch controls, breaks and makes
  let last_fall = -1
  let first_rise = 1
  let i = 0
  foreach name $controls
    let was_on = {$grid}.v($name)[index_before] gt half
    let is_on = {$grid}.v($name)[index_after] gt half
    let state_errors = state_errors + (is_on ne expect[i])
    let rise_time = -1
    if (was_on eq 1) & (is_on eq 0)
      let fall_time = -1
      meas tran fall_time when v($name)=half fall=1 from=$&time_before to=$&time_after
      if fall_time lt 0
        let lost = lost + 1
      end
      let last_fall = max(last_fall, fall_time)
    end
    if (was_on eq 0) & (is_on eq 1)
      meas tran rise_time when v($name)=half rise=1 from=$&time_before to=$&time_after
      if rise_time lt 0
        let lost = lost + 1
        let rise_time = 1
      end
      let first_rise = min(first_rise, rise_time)
      let early_makes = early_makes + (rise_time lt phase_time)
    end
    if (expect_before[i] eq 0) & (expect[i] eq 1)
      let late_makes = late_makes + ((rise_time lt 0) | (rise_time gt phase_time + 10n))
    end
    let i = i + 1
  end
  if (last_fall gt 0) & (first_rise lt 1)
    let min_gap = min(min_gap, first_rise - last_fall)
    let gap_count = gap_count + 1
  end

  * Break flops settle after CLK and must meet setup at PH1, make flops switch after PH1.
  let flop = 0
  while flop lt 50
    if flop eq 31
      let flop = 32
    end
    let level_before = {$grid}.v(xseq.break_q_$&flop)[index_before] gt half
    let level_mid = {$grid}.v(xseq.break_q_$&flop)[index_mid] gt half
    let change = level_before ne level_mid
    if change eq 1
      let break_time = -1
      meas tran break_time when v(xseq.break_q_$&flop)=half cross=1 from=$&time_before to=$&time_mid
      if break_time lt 0
        let lost = lost + 1
      end
      let break_clk_q = max(break_clk_q, break_time - clock_time)
      let make_slack = min(make_slack, phase_time - break_time)
    end
    let level_before = {$grid}.v(xseq.make_q_$&flop)[index_before] gt half
    let level_mid = {$grid}.v(xseq.make_q_$&flop)[index_mid] gt half
    let change = level_before ne level_mid
    if change eq 1
      let make_time = -1
      meas tran make_time when v(xseq.make_q_$&flop)=half cross=1 from=$&time_before to=$&time_mid
      if make_time lt 0
        let lost = lost + 1
      end
      let make_clk_q = max(make_clk_q, make_time - phase_time)
    end
    let flop = flop + 1
  end

  let edge = edge + 1
end

* codes, read 40 ns into cycle 14 of each conversion
compose read_at values 1055n 2055n
compose expect_code values 178 77
let code_error = 0
let n = 0
while n lt 2
  let read_time = read_at[n]
  let code = 0
  let weight = 1
  foreach bit d0 d1 d2 d3 d4 d5 d6 d7
    meas tran bit_level find v($bit) at=$&read_time
    let code = code + weight * (bit_level gt half)
    let weight = 2 * weight
  end
  meas tran eoc_level find v(eoc) at=$&read_time
  let error = abs(code - expect_code[n])
  if eoc_level lt half
    let error = 255
  end
  let code_error = max(code_error, error)
  let n = n + 1
end

let min_gap_ns = min_gap * 1e9
if gap_count eq 0
  echo "seqcells: no boundary had both a break and a make"
  let min_gap_ns = -99
end
if lost gt 0
  echo "seqcells: $&lost edges were not found"
  let min_gap_ns = -99
  let late_makes = 99
end
let ph1_delay_ns = ph1_delay * 1e9
let break_clk_q_ns = break_clk_q * 1e9
let make_slack_ns = make_slack * 1e9
let make_clk_q_ns = make_clk_q * 1e9
echo "min_gap_ns = $&min_gap_ns"
echo "late_makes = $&late_makes"
echo "code_error = $&code_error"
echo "early_makes = $&early_makes"
echo "state_errors = $&state_errors"
echo "ph1_delay_ns = $&ph1_delay_ns"
echo "break_clk_q_ns = $&break_clk_q_ns"
echo "make_slack_ns = $&make_slack_ns"
echo "make_clk_q_ns = $&make_clk_q_ns"
.endc
.end
