* sar_adc: series-capacitor SAR ADC top level
.subckt sar_adc VDD VSS VIP VIN VCM VREFP VREFN CLK RST_N TEST D0 D1 D2 D3 D4 D5 D6 D7 EOC

* capacitor array, switches and drivers
Xdac VDD VSS VB VREFN VIP VIN VCM XP XN SP SN UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6 UB7
+ TRK FLP TOP CE0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CX1 CX2 CX3 CX4 CX5 CX6 CX7 VREFP
+ RST HL1 HL2 HL3 HL4 HL5 HL6 HL7 HL8 CHG GPAR SH1 SH2 SH3 SH4 SH5 SH6 SH7
+ XS1 XS2 XS3 XS4 XS5 XS6 XS7 XX1 XX2 XX3 XX4 XX5 XX6 XX7 dac

* gate rail of the bootstrapped switches
Xpump VDD VSS VREFN PH1 PH2 VB boost_pump

* comparator
* The preamp sees XN on its positive input, so DEC is high when VIP is above VIN.
Xpreamp VDD VSS XN XP PREP PREN PEN preamp
Xlatch VDD VSS PREP PREN LATP LATN PH2 strongarm
Xsr VDD VSS LATN LATP DEC DECB sr_latch

* clocking and sequencer
Xphase VDD VSS CLK PH1 PH2 phase_gen
Xlogic VDD VSS CLK PH1 RST_N TEST DEC TRK FLP TOP CE0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CX1 CX2 CX3 CX4 CX5 CX6 CX7
+ RST HL1 HL2 HL3 HL4 HL5 HL6 HL7 HL8 CHG GPAR SH1 SH2 SH3 SH4 SH5 SH6 SH7
+ XS1 XS2 XS3 XS4 XS5 XS6 XS7 XX1 XX2 XX3 XX4 XX5 XX6 XX7 PEN
+ D0 D1 D2 D3 D4 D5 D6 D7 EOC sar_logic

* estimated wire loads until layout
Cw_xp XP VSS 6f
Cw_xn XN VSS 6f
Cw_prep PREP VSS 3f
Cw_pren PREN VSS 3f
Cw_dec DEC VSS 5f
Cw_ph1 PH1 VSS 20f
Cw_ph2 PH2 VSS 15f
.ends sar_adc
