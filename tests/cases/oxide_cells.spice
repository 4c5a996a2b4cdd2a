* Cells for the oxide device listing tests
.subckt boosted_pair VDD VSS VB IN PLATE
XMUP OUT IN VB VB sg13_lv_pmos w=1u l=0.13u ng=1
XMDN OUT IN
+ VSS VSS sg13_lv_nmos w = 0.5u l=0.13u ng=1
XMSW PLATE OUT VCMX 0 sg13_lv_nmos w=2u l=0.5u ng=2
XCB OUT VSS cap_cmim w=10u l=10u
XCK OUT KICK cap_cmim w=10u l=10u
XMK KICK IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Cw OUT VSS 2f
.ends boosted_pair

.subckt outer VDD VSS VB A B
Xinner VDD VSS VB A B boosted_pair
XMTOP B A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends outer

.subckt plain_logic A Y
R1 A Y 1k
.ends plain_logic

.subckt plate_boot VDD VSS PLATE OTHER CTL
XMS OTHER G PLATE VSS sg13_lv_nmos w=2u l=0.5u ng=2
XMT G Z P P sg13_lv_pmos w=0.5u l=0.13u ng=1
XCB N P cap_cmim w=10u l=10u
XMF N G PLATE VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMU Z CTL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends plate_boot

.subckt thick_driver VDD VSS VB IN PLATE OTHER
XMDP GATE IN VB VB sg13_hv_pmos w=1u l=0.45u ng=1
XMDN GATE IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMTG PLATE GATE OTHER VSS sg13_lv_nmos w=1u l=0.5u ng=2
.ends thick_driver
