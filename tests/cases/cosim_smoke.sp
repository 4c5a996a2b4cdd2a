sar_logic d_cosim smoke test: one conversion with a fixed decision pattern

.param vdd=1.2
.include build/sar_logic/sar_logic_cosim.spice

* Supplies and sources, 62.5 ns clock with PH1 2.5 ns behind it
VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
VPH1 ph1_src 0 PULSE(0 {vdd} 33.75n 100p 100p 28.65n 62.5n)
VRST rst_src 0 PWL(0 0 50n 0 50.1n {vdd})
VTEST test_src 0 0
* DEC alternates each cycle from the middle of cycle 6, so the code is 10101010
VDEC dec_src 0 PULSE(0 {vdd} 625n 100p 100p 62.4n 125n)
RCLK clk_src clk 1k
RPH1 ph1_src ph1 1k
RRST rst_src rst_n 1k
RTEST test_src test 1k
RDEC dec_src dec 1k

XSEQ vdd 0 clk ph1 rst_n test dec trk flp top ce0 cs1 cs2 cs3 cs4 cs5 cs6 cs7
+ cx1 cx2 cx3 cx4 cx5 cx6 cx7 rst hl1 hl2 hl3 hl4 hl5 hl6 hl7 hl8 chg gpar sh1 sh2 sh3 sh4 sh5 sh6 sh7 xs1 xs2 xs3 xs4 xs5 xs6 xs7
+ xx1 xx2 xx3 xx4 xx5 xx6 xx7 pen d0 d1 d2 d3 d4 d5 d6 d7 eoc sar_logic

.control
set num_threads=1
tran 100p 1.3u

* Cycle c starts at 218.75 ns + c * 62.5 ns, and the values are read in mid-cycle.
meas tran flp_reset find v(flp) at=20n
meas tran eoc_reset find v(eoc) at=20n
meas tran trk_cycle2 find v(trk) at=375n
meas tran flp_cycle2 find v(flp) at=375n
meas tran cs1_cycle7 find v(cs1) at=687.5n
meas tran cx2_cycle8 find v(cx2) at=750n
meas tran xs2_cycle8 find v(xs2) at=750n
meas tran xx2_cycle8 find v(xx2) at=750n
meas tran rst_cycle14 find v(rst) at=1125n
meas tran hl2_cycle7 find v(hl2) at=687.5n
meas tran hl2_cycle8 find v(hl2) at=750n
meas tran eoc_cycle14 find v(eoc) at=1125n
meas tran eoc_cycle15 find v(eoc) at=1187.5n
meas tran top_fall when v(top)=0.6 fall=1
meas tran ce0_rise when v(ce0)=0.6 rise=1
meas tran d0 find v(d0) at=1125n
meas tran d1 find v(d1) at=1125n
meas tran d2 find v(d2) at=1125n
meas tran d3 find v(d3) at=1125n
meas tran d4 find v(d4) at=1125n
meas tran d5 find v(d5) at=1125n
meas tran d6 find v(d6) at=1125n
meas tran d7 find v(d7) at=1125n

let high = 0.6
let code = (d0 gt high) + 2 * (d1 gt high) + 4 * (d2 gt high) + 8 * (d3 gt high) + 16 * (d4 gt high) + 32 * (d5 gt high) + 64 * (d6 gt high) + 128 * (d7 gt high)
let make_gap = (ce0_rise - top_fall) * 1e9
* d1 = 1 and d2 = 0, so step 2 is crossed.
let errors = (code ne 170) + (trk_cycle2 lt high) + (flp_cycle2 gt high) + (cs1_cycle7 lt high) + (cx2_cycle8 lt high)
let errors = errors + (xs2_cycle8 gt high) + (xx2_cycle8 lt high) + (rst_cycle14 lt high) + (eoc_cycle14 lt high) + (eoc_cycle15 gt high)
let errors = errors + (hl2_cycle7 lt high) + (hl2_cycle8 gt high)
let errors = errors + (make_gap lt 2) + (make_gap gt 3) + (flp_reset gt 0.1) + (eoc_reset gt 0.1)
echo "code = $&code"
echo "trk_cycle2_v = $&trk_cycle2"
echo "cs1_cycle7_v = $&cs1_cycle7"
echo "cx2_cycle8_v = $&cx2_cycle8"
echo "eoc_cycle14_v = $&eoc_cycle14"
echo "top_to_ce0_ns = $&make_gap"
echo "smoke_errors = $&errors"
.endc
.end
