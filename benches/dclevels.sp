* dclevels: eight DC levels at code centres, one test-mode conversion, then a reset in mid-conversion
* and a test-mode conversion after it, whole converter at 16 MHz
.include netlist/sar_adc.spice
.include netlist/sar_logic_cosim.spice

* supplies and bench references
* Reset leaves every DAC plate floating, where no operating point exists, so the run starts from
* zero with the supply ramping up (power-up), and the reset cycles clear the array. The boost rail
* and every bootstrap capacitor start discharged, so conversion 0 is the first conversion after
* power-up. The reset in conversion 9 comes with the rail already charged.
Vdd vdd 0 pwl(0 0 10n {vdd})
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 5
Vrefp refp_src 0 {vrefp}
Rrefp refp_src vrefp 5
Vrefn refn_src 0 {vrefn}
Rrefn refn_src vrefn 5

* clock, reset and test
Vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
Rclk clk_src clk 50
* A second reset comes in cycle 7 of conversion 9 (9635 ns), while capacitors 2 to 4 still hold the
* shares of a full-scale input, and ends before the edge at 9697.5 ns, which enters cycle 14.
Vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd} 9640n {vdd} 9640.2n 0 9690n 0 9690.2n {vdd})
Rrst rst_src rst_n 50
* TEST is high for conversion 8 and again from the release of the second reset, so the conversion
* after that reset (starting 9822.5 ns) should read mid-code with a zero input.
Vtest test_src 0 pwl(0 0 7997.5n 0 7997.7n {vdd} 8697.5n {vdd} 8697.7n 0 9690n 0 9690.2n {vdd})
Rtest test_src test 50

* Each level is applied 400 ns before its conversion starts, while the previous one holds.
* Levels are code centres (code - 127.5) * 6.25 mV for codes 8 40 72 104 150 184 216 248.
.param l0=-0.746875 l1=-0.546875 l2=-0.346875 l3=-0.146875 l4=0.140625 l5=0.353125 l6=0.553125 l7=0.753125
Vip vip_src 0 pwl(0 {vcm+l0/2} 797.5n {vcm+l0/2} 799.5n {vcm+l1/2} 1797.5n {vcm+l1/2} 1799.5n {vcm+l2/2}
+ 2797.5n {vcm+l2/2} 2799.5n {vcm+l3/2} 3797.5n {vcm+l3/2} 3799.5n {vcm+l4/2} 4797.5n {vcm+l4/2} 4799.5n {vcm+l5/2}
+ 5797.5n {vcm+l5/2} 5799.5n {vcm+l6/2} 6797.5n {vcm+l6/2} 6799.5n {vcm+l7/2})
Vin vin_src 0 pwl(0 {vcm-l0/2} 797.5n {vcm-l0/2} 799.5n {vcm-l1/2} 1797.5n {vcm-l1/2} 1799.5n {vcm-l2/2}
+ 2797.5n {vcm-l2/2} 2799.5n {vcm-l3/2} 3797.5n {vcm-l3/2} 3799.5n {vcm-l4/2} 4797.5n {vcm-l4/2} 4799.5n {vcm-l5/2}
+ 5797.5n {vcm-l5/2} 5799.5n {vcm-l6/2} 6797.5n {vcm-l6/2} 6799.5n {vcm-l7/2})
Rip vip_src vip 1k
Rin vin_src vin 1k

Xdut vdd 0 vip vin vcm vrefp vrefn clk rst_n test d0 d1 d2 d3 d4 d5 d6 d7 eoc sar_adc

* code outputs load an estimated 10 fF of wiring each
Cd0 d0 0 10f
Cd1 d1 0 10f
Cd2 d2 0 10f
Cd3 d3 0 10f
Cd4 d4 0 10f
Cd5 d5 0 10f
Cd6 d6 0 10f
Cd7 d7 0 10f
Ceoc eoc 0 10f

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(eoc) v(vdd) v(xdut.xp) v(xdut.xn) v(xdut.dec) v(clk)
tran 0.2n 10.8u 0 2n uic

* Reset is released before the edge at 72.5 ns, which enters cycle 14, so conversion n starts at
* 197.5 ns + n us and its code is valid during its cycle 14, read here 40 ns into that cycle.
* Conversion 9 is cut by the reset; the one read tenth starts 9822.5 ns, 625 ns later than the
* regular schedule, so its read time is shifted by that much.
compose expect values 8 40 72 104 150 184 216 248
meas tran vsupply find v(vdd) at=150n
let vth = vsupply / 2
let worst = 0
let missing = 0
let n = 0
repeat 10
  let tread = 197.5e-9 + n * 1e-6 + 915e-9
  if n eq 9
    let tread = 9822.5e-9 + 915e-9
  end
  let code = 0
  let weight = 1
  foreach bit d0 d1 d2 d3 d4 d5 d6 d7
    meas tran bitv find v($bit) at=$&tread
    let code = code + weight * (bitv gt vth)
    let weight = 2 * weight
  end
  meas tran eocv find v(eoc) at=$&tread

  * comparator input just before each strobe of cycles 6 to 13, for the mid-scale step
  let tstart = tread - 915e-9
  let cycle = 6
  while cycle le 13
    let tstrobe = tstart + cycle * 62.5e-9 + 31e-9
    meas tran xp_level find v(xdut.xp) at=$&tstrobe
    meas tran xn_level find v(xdut.xn) at=$&tstrobe
    let x_input = xn_level - xp_level
    echo "strobe_{$&n}_{$&cycle} = $&x_input"
    let cycle = cycle + 1
  end
  if n lt 9
    let missing = missing + (eocv lt vth)
  end
  if n lt 8
    let error = abs(code - expect[n])
    if error gt worst
      let worst = error
    end
    echo "code_$&n = $&code"
  end
  if n eq 8
    echo "testmode_code = $&code"
    let testmode_code = code
  end
  if n eq 9
    * without EOC the code is stale, and -1 stands for it, outside every code row
    if eocv lt vth
      let code = -1
    end
    echo "reset_code = $&code"
    * The same offset reads in both test-mode conversions, so a shift is the reset's own fault.
    let reset_shift = code - testmode_code
    if code lt 0
      let reset_shift = 255
    end
    echo "reset_shift = $&reset_shift"
  end
  let n = n + 1
end

* A conversion without EOC reads a stale code, so it counts as a full-scale error.
if missing gt 0
  let worst = 255
end
echo "eoc_missing = $&missing"
echo "max_error_lsb = $&worst"
rusage time
.endc
.end
