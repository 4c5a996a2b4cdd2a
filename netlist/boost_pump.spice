* boost_pump: gate rail VB = VDD + VREFN for the bootstrapped DAC switches
.subckt boost_pump VDD VSS VREFN PH1 PH2 VB

* Two pump capacitors in antiphase, each charged to VDD with its bottom plate on VSS and then
* lifted by VREFN onto VB. One of them is on VB in either phase, so it adds to the reservoir
* when every RST and HL gate closes at PH1, and VB recovers half of its error each phase.

* Reservoir of 16 pF, TopMetal1 on VB so that the Metal5 plate sits on VSS. The RST and HL gates
* take about 0.8 pC from VB when they close together in cycle 14, which leaves a droop near 50 mV.
XCR1 VB VSS cap_cmim w=36.5u l=36.5u
XCR2 VB VSS cap_cmim w=36.5u l=36.5u
XCR3 VB VSS cap_cmim w=36.5u l=36.5u
XCR4 VB VSS cap_cmim w=36.5u l=36.5u
XCR5 VB VSS cap_cmim w=36.5u l=36.5u
XCR6 VB VSS cap_cmim w=36.5u l=36.5u
XCR7 VB VSS cap_cmim w=36.5u l=36.5u
XCR8 VB VSS cap_cmim w=36.5u l=36.5u

* pump capacitors, top plate on TopMetal1
XCP1 TP1 BP1 cap_cmim w=36.5u l=36.5u
XCP2 TP1 BP1 cap_cmim w=36.5u l=36.5u
XCP3 TP2 BP2 cap_cmim w=36.5u l=36.5u
XCP4 TP2 BP2 cap_cmim w=36.5u l=36.5u
* Metal5 plates, estimate
CmBP1 BP1 VSS 27f
CmBP2 BP2 VSS 27f

* precharge, VB reaches VDD - Vt at power-up; L = 0.5 um for the lower threshold
XMPRE VB VDD VDD VSS sg13_lv_nmos w=4u l=0.5u ng=2

* bottom plates, to VSS while charging and to VREFN while lifted
XMBL1 BP1 PH1D VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMBH1 BP1 PH2D VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMBL2 BP2 PH2D VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMBH2 BP2 PH1D VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=2

* Top plates from VDD. Their gates stay in the VDD domain so that the pump starts with VB still
* low. A gate sits 0.2 V below its lifted top plate, which leaves a subthreshold leak into VDD.
XMTL1 TP1 TG1 VDD VB sg13_lv_pmos w=8u l=0.13u ng=2
XMTL2 TP2 TG2 VDD VB sg13_lv_pmos w=8u l=0.13u ng=2

* top plates onto VB, gates from VREFN (on) to VB (off)
XMTH1 VB TV1 TP1 VB sg13_lv_pmos w=8u l=0.13u ng=2
XMTH2 VB TV2 TP2 VB sg13_lv_pmos w=8u l=0.13u ng=2

* Phase buffers. The level shifters take the phases after two stages, the bottom plates after
* six, and the top switches from VDD after nine. So a top switch onto VB opens before its bottom
* plate falls, and a top switch from VDD closes only after its bottom plate is down and opens
* before the plate lifts again. The delay before the bottom plates is three small inverters
* (A3, A8, A9). A single 0.5 um stage there coupled its input edge through its large gate-drain
* capacitance and lifted its output 0.28 V past the rail at fast_hot, which put the bottom-plate
* driver at 1.6 V.
XMA1N PH1B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA1P PH1B PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* half width, so that the level shifter sees a slower edge
XMA2N PH1C PH1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA2P PH1C PH1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* delay, minimum devices
XMA3N PH1Y PH1C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA3P PH1Y PH1C VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMA8N PH1Z PH1Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMA8P PH1Z PH1Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* drives the bottom-plate stage, wide enough to hold PH1X against its gate-drain charge
XMA9N PH1X PH1Z VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA9P PH1X PH1Z VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMA4N PH1D PH1X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA4P PH1D PH1X VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMA5N PH1E PH1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA5P PH1E PH1D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMA6N PH1F PH1E VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA6P PH1F PH1E VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* opens the top switch, so the pull-up is the strong side
XMA7N TG1 PH1F VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA7P TG1 PH1F VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMB1N PH2B PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB1P PH2B PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* half width, so that the level shifter sees a slower edge
XMB2N PH2C PH2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB2P PH2C PH2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* delay, minimum devices
XMB3N PH2Y PH2C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB3P PH2Y PH2C VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB8N PH2Z PH2Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB8P PH2Z PH2Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* drives the bottom-plate stage, wide enough to hold PH2X against its gate-drain charge
XMB9N PH2X PH2Z VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB9P PH2X PH2Z VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMB4N PH2D PH2X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB4P PH2D PH2X VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMB5N PH2E PH2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB5P PH2E PH2D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMB6N PH2F PH2E VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB6P PH2F PH2E VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMB7N TG2 PH2F VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB7P TG2 PH2F VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* Level shifters into the VREFN..VB domain, cascodes at VDD keep the input drains below VDD.
* The input side is seven times the cross-coupled PMOS so that it flips fast at slow_cold.
* OB falls through the input NMOS and rises through the weak PMOS, so a top switch opens faster
* than it closes.
XMLIA2 SA2 PH2C VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMLIB2 SB2 PH2B VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMLCA2 OA2 VDD SA2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMLCB2 OB2 VDD SB2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMLPA2 OA2 OB2 VB VB sg13_lv_pmos w=0.3u l=0.13u ng=1
XMLPB2 OB2 OA2 VB VB sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTVN1 TV1 OB2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTVP1 TV1 OB2 VB VB sg13_lv_pmos w=2u l=0.13u ng=1
XMLIA1 SA1 PH1C VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMLIB1 SB1 PH1B VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMLCA1 OA1 VDD SA1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMLCB1 OB1 VDD SB1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMLPA1 OA1 OB1 VB VB sg13_lv_pmos w=0.3u l=0.13u ng=1
XMLPB1 OB1 OA1 VB VB sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTVN2 TV2 OB1 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTVP2 TV2 OB1 VB VB sg13_lv_pmos w=2u l=0.13u ng=1

* estimated wiring
Cw_tp1 TP1 VSS 5f
Cw_tp2 TP2 VSS 5f
Cw_vb VB VSS 20f
.ends boost_pump
