* Comparator preamplifier, resistively loaded NMOS pair
.subckt preamp VDD VSS INP INN OUTP OUTN EN

* enable driver
XMEP1 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEN1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* tail reference, a long PMOS in saturation: 0.58 uA at tt, 0.45 uA at slow_cold
* and 0.64 uA at fast_hot, so the load drop is smallest where VDD is lowest
XMEP2 TAILG ENB VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMEN2 TAILG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB TAILG TAILG VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* Saturated tail, 15 fingers of the reference device for about 9 uA. A triode
* tail let the current follow the input, and the common-mode step on both
* outputs upset the neutralisation by up to 10 fF. L is kept at 0.5 um so the
* reference settles TAILG within 60 ns of enable.
XMT TAIL TAILG VSS VSS sg13_lv_nmos w=7.5u l=0.5u ng=15

* input pair, 12/1 um for 1.6 mV pair sigma, in weak inversion for gm/Id
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=12u l=1u ng=2
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=12u l=1u ng=2

* loads, about 88 kOhm for a gain above 5 at fast_hot
XR1 VDD OUTN VSS rppd w=0.5u l=170u b=0
XR2 VDD OUTP VSS rppd w=0.5u l=170u b=0

* Output clamps. A follower from each input makes its own output follow the
* input once the pair device runs out of drain voltage, which hides the
* device's triode gate charge. 4 um sets where it takes over, near 120 mV of
* input, so the gate charge and the Miller charge cross over smoothly.
XMC1 VDD INP OUTN VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMC2 VDD INN OUTP VSS sg13_lv_nmos w=4u l=0.5u ng=1

* Neutralisation, NMOS with drain and source on the opposite output so that
* it tracks the MOS corner of what it cancels. 12 um balances the pair's 6 fF
* gate-drain overlap, the clamp's overlap and the pair's channel charge, which
* follows its drain current in weak inversion.
XMN1 OUTP INP OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=4
XMN2 OUTN INN OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=4

* balance, about 12 fF to keep the input capacitance at balance where the DAC
* trim expects it
XCB1 INP VSS cap_cmim w=2.85u l=2.85u
XCB2 INN VSS cap_cmim w=2.85u l=2.85u
.ends preamp
