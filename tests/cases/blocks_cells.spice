* Toy split DAC for the cell reader, with the port list of the dac level
.subckt dac VDD VSS VB VREFN VIP VIN VCM XP XN SP SN UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6 UB7
+ TRK FLP TOP CE0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CX1 CX2 CX3 CX4 CX5 CX6 CX7 VREFP RST HL1 HL2 HL3
+ HL4 HL5 HL6 HL7 HL8 CHG GPAR SH1 SH2 SH3 SH4 SH5 SH6 SH7 XS1 XS2 XS3 XS4 XS5 XS6 XS7 XX1 XX2 XX3
+ XX4 XX5 XX6 XX7

Xarray VSS VCM XP SP UA1 UA4 BP BN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 LB1 LB2 LB3 LB4 LB5 LB6 LB7 LB8 UA8
+ UB8 UGA UGB dac_array
Xswitches VDD VSS VCM SP UA1 BP LA1 LA4 UA8 UGA
+ TRK_H TRK_L dac_switches
Xdrivers VDD VSS VB TRK TRK_H TRK_L dac_drivers
.ends dac

.subckt dac_array VSS VCM XP SP UA1 UA4 BP BN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 LB1 LB2 LB3 LB4 LB5 LB6 LB7 LB8 UA8
+ UB8 UGA UGB
.param cxtrim_w=10.7u
.param cg_w=15.3u
XCA1_1 UA1 LA1 cap_cmim w=36.5u l=36.5u
XCA1_2 UA1 LA1 cap_cmim w=36.5u l=36.5u
XCA1_3 UA1 LA1 cap_cmim w=36.5u l=36.5u
XCA1_4 UA1 LA1 cap_cmim w=36.5u l=36.5u
XCSP1 SP BP cap_cmim w=36.5u l=36.5u
XCX XP VSS cap_cmim w=10.7u l=10.7u
XCG UGA LA1 cap_cmim w=15.3u l=15.3u
.ends dac_array

.subckt dac_switches VDD VSS VCM SP UA1 BP LA1 LA4 UA8 UGA
+ TRK_H TRK_L
XM1 LA1 TRK_H VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends dac_switches

.subckt dac_drivers VDD VSS VB TRK TRK_H TRK_L
XM1 TRK_H TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends dac_drivers

.subckt preamp VDD VSS INP INN OUTP OUTN EN
.ends preamp

.subckt strongarm VDD VSS INP INN OUTP OUTN CLK
.ends strongarm
