* Comparator preamplifier, resistively loaded NMOS pair
.subckt preamp VDD VSS INP INN OUTP OUTN EN

* enable driver
XMEP1 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEN1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEP2 TAILG ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEN2 TAILG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* triode tail, about 11 uA at every corner because its on-resistance and the
* pair's source voltage move together
XMT TAIL TAILG VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* input pair, 12/1 um for 1.6 mV pair sigma, in weak inversion for gm/Id
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=12u l=1u ng=2
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=12u l=1u ng=2

* loads, about 88 kOhm for a gain above 5 at fast_hot
XR1 VDD OUTN VSS rppd w=0.5u l=170u b=0
XR2 VDD OUTP VSS rppd w=0.5u l=170u b=0

* output clamps. A follower from each input holds the opposite output near the
* input minus a threshold, so a large input leaves the pair at the edge of
* saturation instead of deep in triode, where its gate charge would jump
XMC1 VDD INP OUTN VSS sg13_lv_nmos w=3u l=0.5u ng=1
XMC2 VDD INN OUTP VSS sg13_lv_nmos w=3u l=0.5u ng=1

* neutralisation, 7.6 fF against the pair's 6 fF gate-drain overlap plus the
* clamp's gate-source overlap, both on the opposite output
XCN1 INP OUTP cap_cmim w=2.2u l=2.2u
XCN2 INN OUTN cap_cmim w=2.2u l=2.2u
.ends preamp
