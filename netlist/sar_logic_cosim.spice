* sar_logic as an Icarus co-simulation of rtl/sar_logic.sv through XSPICE d_cosim

.subckt sar_logic VDD VSS CLK PH1 RST_N TEST DEC TRK FLP TOP CE0 CS1 CS2 CS3 CS4 CS5 CS6 CS7
+ CX1 CX2 CX3 CX4 CX5 CX6 CX7 RST HL1 HL2 HL3 HL4 HL5 HL6 HL7 HL8 CHG GPAR SH1 SH2 SH3 SH4 SH5 SH6 SH7
+ XS1 XS2 XS3 XS4 XS5 XS6 XS7 XX1 XX2 XX3 XX4 XX5 XX6 XX7 PEN D0 D1 D2 D3 D4 D5 D6 D7 EOC

* Inputs, threshold at half supply
AIN [CLK PH1 RST_N TEST DEC] [clk_d ph1_d rst_n_d test_d dec_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL in Icarus. Port order follows the module, and each vector lists its highest bit first.
ASEQ [clk_d ph1_d rst_n_d test_d dec_d]
+ [trk_d flp_d top_d ce0_d
+  cs7_d cs6_d cs5_d cs4_d cs3_d cs2_d cs1_d cx7_d cx6_d cx5_d cx4_d cx3_d cx2_d cx1_d
+  rst_d hl8_d hl7_d hl6_d hl5_d hl4_d hl3_d hl2_d hl1_d chg_d gpar_d sh7_d sh6_d sh5_d sh4_d sh3_d sh2_d sh1_d
+  xs7_d xs6_d xs5_d xs4_d xs3_d xs2_d xs1_d xx7_d xx6_d xx5_d xx4_d xx3_d xx2_d xx1_d
+  pen_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_logic/sar_logic.vvp"] delay=10p

* Outputs at 0 and VDD with 100 ps edges. They drive the blocks' own inverters.
AOUT [trk_d flp_d top_d ce0_d
+  cs1_d cs2_d cs3_d cs4_d cs5_d cs6_d cs7_d cx1_d cx2_d cx3_d cx4_d cx5_d cx6_d cx7_d
+  rst_d hl1_d hl2_d hl3_d hl4_d hl5_d hl6_d hl7_d hl8_d chg_d gpar_d sh1_d sh2_d sh3_d sh4_d sh5_d sh6_d sh7_d
+  xs1_d xs2_d xs3_d xs4_d xs5_d xs6_d xs7_d xx1_d xx2_d xx3_d xx4_d xx5_d xx6_d xx7_d
+  pen_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d eoc_d]
+ [TRK FLP TOP CE0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CX1 CX2 CX3 CX4 CX5 CX6 CX7
+  RST HL1 HL2 HL3 HL4 HL5 HL6 HL7 HL8 CHG GPAR SH1 SH2 SH3 SH4 SH5 SH6 SH7 XS1 XS2 XS3 XS4 XS5 XS6 XS7 XX1 XX2 XX3 XX4 XX5 XX6 XX7
+  PEN D0 D1 D2 D3 D4 D5 D6 D7 EOC] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sar_logic
