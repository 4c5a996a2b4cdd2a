* Series-capacitor DAC sampler with the comparator-node switch bank
.subckt dac_sampler VDD VSS VIP VIN VCM XP XN SP SN UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6 UB7
+ TRK FLP TOP CE0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CX1 CX2 CX3 CX4 CX5 CX6 CX7
.param cxtrim_w=16.7u

* sampling capacitors, four unit cap_cmim each, top plate at the comparator side
XCSP1 SP BP cap_cmim w=26u l=26u
XCSP2 SP BP cap_cmim w=26u l=26u
XCSP3 SP BP cap_cmim w=26u l=26u
XCSP4 SP BP cap_cmim w=26u l=26u
XCSN1 SN BN cap_cmim w=26u l=26u
XCSN2 SN BN cap_cmim w=26u l=26u
XCSN3 SN BN cap_cmim w=26u l=26u
XCSN4 SN BN cap_cmim w=26u l=26u

* estimated plate loads, bottom plate 7 aF/um2 of MIM area, 2 fF of wire on the top plate.
* With the switches below, the switch_res bench gives 33 fF on the bottom plate (0.74 % of C)
* and 24 fF on the top plate (0.53 %) at slow_cold, against 0.6 % and 0.2 %. The bottom plate
* is driven whenever the top plate floats, so its load never enters a conversion.
Cp_SP SP VSS 2f
Cp_SN SN VSS 2f
Cp_BP BP VSS 19f
Cp_BN BN VSS 19f

* C_X trim, MIM so that C_X follows the array over cap corners. 16.7 um (420 fF) from the charge
* model with its plate loads fitted to the residues of a transistor conversion, then checked with
* the gain-setting capacitor by whole-converter runs at tt (see the design notes)
XCXP XP VSS cap_cmim w={cxtrim_w} l={cxtrim_w}
XCXN XN VSS cap_cmim w={cxtrim_w} l={cxtrim_w}

* track, 4/8 um so that 1 kOhm plus switch settles 4 pF to 1/1000 in 312 ns at slow_cold
XMTRK_PN BP TRK_H VIP VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMTRK_PP BP TRK_L VIP VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMTRK_NN BN TRK_H VIN VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMTRK_NP BN TRK_L VIN VDD sg13_lv_pmos w=8u l=0.5u ng=2

* bottom-plate flip, also the track path in test mode
XMFLP_PN BP FLP_H VCM VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMFLP_PP BP FLP_L VCM VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMFLP_NN BN FLP_H VCM VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMFLP_NP BN FLP_L VCM VDD sg13_lv_pmos w=8u l=0.5u ng=2

* top-plate reset, in series with the track switch
XMTOP_PN SP TOP_H VCM VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMTOP_PP SP TOP_L VCM VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMTOP_NN SN TOP_H VCM VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMTOP_NP SN TOP_L VCM VDD sg13_lv_pmos w=8u l=0.5u ng=2
* comparator-node reset, only C_X to settle
XMTOP_XPN XP TOP_H VCM VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMTOP_XPP XP TOP_L VCM VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMTOP_XNN XN TOP_H VCM VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMTOP_XNP XN TOP_L VCM VDD sg13_lv_pmos w=2u l=0.5u ng=2

* sampled input onto the comparator nodes in cycle 6
XMCE0_PN SP CE0_H XP VSS sg13_lv_nmos w=2u l=0.5u ng=2
XMCE0_PP SP CE0_L XP VDD sg13_lv_pmos w=4u l=0.5u ng=2
XMCE0_NN SN CE0_H XN VSS sg13_lv_nmos w=2u l=0.5u ng=2
XMCE0_NP SN CE0_L XN VDD sg13_lv_pmos w=4u l=0.5u ng=2

* comparator-node bank, two switches per upper plate so each node stays on its own stack.
* 11 kOhm worst, small because every one of the 14 loads C_X
XMCS1_AN UA1 CS1_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS1_AP UA1 CS1_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS1_BN UB1 CS1_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS1_BP UB1 CS1_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX1_AN UA1 CX1_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX1_AP UA1 CX1_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX1_BN UB1 CX1_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX1_BP UB1 CX1_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS2_AN UA2 CS2_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS2_AP UA2 CS2_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS2_BN UB2 CS2_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS2_BP UB2 CS2_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX2_AN UA2 CX2_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX2_AP UA2 CX2_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX2_BN UB2 CX2_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX2_BP UB2 CX2_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS3_AN UA3 CS3_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS3_AP UA3 CS3_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS3_BN UB3 CS3_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS3_BP UB3 CS3_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX3_AN UA3 CX3_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX3_AP UA3 CX3_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX3_BN UB3 CX3_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX3_BP UB3 CX3_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS4_AN UA4 CS4_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS4_AP UA4 CS4_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS4_BN UB4 CS4_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS4_BP UB4 CS4_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX4_AN UA4 CX4_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX4_AP UA4 CX4_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX4_BN UB4 CX4_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX4_BP UB4 CX4_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS5_AN UA5 CS5_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS5_AP UA5 CS5_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS5_BN UB5 CS5_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS5_BP UB5 CS5_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX5_AN UA5 CX5_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX5_AP UA5 CX5_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX5_BN UB5 CX5_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX5_BP UB5 CX5_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS6_AN UA6 CS6_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS6_AP UA6 CS6_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS6_BN UB6 CS6_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS6_BP UB6 CS6_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX6_AN UA6 CX6_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX6_AP UA6 CX6_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX6_BN UB6 CX6_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX6_BP UB6 CX6_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS7_AN UA7 CS7_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS7_AP UA7 CS7_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCS7_BN UB7 CS7_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCS7_BP UB7 CS7_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX7_AN UA7 CX7_H XN VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX7_AP UA7 CX7_L XN VDD sg13_lv_pmos w=3u l=0.5u ng=2
XMCX7_BN UB7 CX7_H XP VSS sg13_lv_nmos w=1.5u l=0.5u ng=2
XMCX7_BP UB7 CX7_L XP VDD sg13_lv_pmos w=3u l=0.5u ng=2

* drivers, with 3 fF of estimated wire per switch on each gate line. The devices that open the
* switches are twice as wide as those that close them, which keeps the break-before-make gap.

* TOP driver, two stages shorter than the TRK driver so that the top plates open first
XMTOP_DN1 TOP_L TOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTOP_DP1 TOP_L TOP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMTOP_DN2 TOP_H TOP_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTOP_DP2 TOP_H TOP_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_TOP_L TOP_L VSS 12f
Cw_TOP_H TOP_H VSS 12f

* TRK driver. The first two stages are L = 1 um for delay, so TRK starts to open 0.3 ns after
* TOP has fully opened at slow_cold (0.4 ns at fast_hot).
XMTRK_DN1 TRK_1 TRK VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMTRK_DP1 TRK_1 TRK VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMTRK_DN2 TRK_2 TRK_1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMTRK_DP2 TRK_2 TRK_1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMTRK_DN3 TRK_L TRK_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTRK_DP3 TRK_L TRK_2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTRK_DN4 TRK_H TRK_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTRK_DP4 TRK_H TRK_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_TRK_L TRK_L VSS 6f
Cw_TRK_H TRK_H VSS 6f

* FLP driver
XMFLP_DN1 FLP_L FLP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFLP_DP1 FLP_L FLP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMFLP_DN2 FLP_H FLP_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFLP_DP2 FLP_H FLP_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_FLP_L FLP_L VSS 6f
Cw_FLP_H FLP_H VSS 6f

* CE0 driver
XMCE0_DN1 CE0_L CE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCE0_DP1 CE0_L CE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCE0_DN2 CE0_H CE0_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCE0_DP2 CE0_H CE0_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CE0_L CE0_L VSS 6f
Cw_CE0_H CE0_H VSS 6f

* CS1 driver
XMCS1_DN1 CS1_L CS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS1_DP1 CS1_L CS1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCS1_DN2 CS1_H CS1_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS1_DP2 CS1_H CS1_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CS1_L CS1_L VSS 6f
Cw_CS1_H CS1_H VSS 6f

* CS2 driver
XMCS2_DN1 CS2_L CS2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS2_DP1 CS2_L CS2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCS2_DN2 CS2_H CS2_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS2_DP2 CS2_H CS2_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CS2_L CS2_L VSS 6f
Cw_CS2_H CS2_H VSS 6f

* CS3 driver
XMCS3_DN1 CS3_L CS3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS3_DP1 CS3_L CS3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCS3_DN2 CS3_H CS3_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS3_DP2 CS3_H CS3_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CS3_L CS3_L VSS 6f
Cw_CS3_H CS3_H VSS 6f

* CS4 driver
XMCS4_DN1 CS4_L CS4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS4_DP1 CS4_L CS4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCS4_DN2 CS4_H CS4_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS4_DP2 CS4_H CS4_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CS4_L CS4_L VSS 6f
Cw_CS4_H CS4_H VSS 6f

* CS5 driver
XMCS5_DN1 CS5_L CS5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS5_DP1 CS5_L CS5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCS5_DN2 CS5_H CS5_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS5_DP2 CS5_H CS5_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CS5_L CS5_L VSS 6f
Cw_CS5_H CS5_H VSS 6f

* CS6 driver
XMCS6_DN1 CS6_L CS6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS6_DP1 CS6_L CS6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCS6_DN2 CS6_H CS6_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS6_DP2 CS6_H CS6_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CS6_L CS6_L VSS 6f
Cw_CS6_H CS6_H VSS 6f

* CS7 driver
XMCS7_DN1 CS7_L CS7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS7_DP1 CS7_L CS7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCS7_DN2 CS7_H CS7_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCS7_DP2 CS7_H CS7_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CS7_L CS7_L VSS 6f
Cw_CS7_H CS7_H VSS 6f

* CX1 driver
XMCX1_DN1 CX1_L CX1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX1_DP1 CX1_L CX1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCX1_DN2 CX1_H CX1_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX1_DP2 CX1_H CX1_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CX1_L CX1_L VSS 6f
Cw_CX1_H CX1_H VSS 6f

* CX2 driver
XMCX2_DN1 CX2_L CX2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX2_DP1 CX2_L CX2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCX2_DN2 CX2_H CX2_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX2_DP2 CX2_H CX2_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CX2_L CX2_L VSS 6f
Cw_CX2_H CX2_H VSS 6f

* CX3 driver
XMCX3_DN1 CX3_L CX3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX3_DP1 CX3_L CX3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCX3_DN2 CX3_H CX3_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX3_DP2 CX3_H CX3_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CX3_L CX3_L VSS 6f
Cw_CX3_H CX3_H VSS 6f

* CX4 driver
XMCX4_DN1 CX4_L CX4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX4_DP1 CX4_L CX4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCX4_DN2 CX4_H CX4_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX4_DP2 CX4_H CX4_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CX4_L CX4_L VSS 6f
Cw_CX4_H CX4_H VSS 6f

* CX5 driver
XMCX5_DN1 CX5_L CX5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX5_DP1 CX5_L CX5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCX5_DN2 CX5_H CX5_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX5_DP2 CX5_H CX5_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CX5_L CX5_L VSS 6f
Cw_CX5_H CX5_H VSS 6f

* CX6 driver
XMCX6_DN1 CX6_L CX6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX6_DP1 CX6_L CX6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCX6_DN2 CX6_H CX6_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX6_DP2 CX6_H CX6_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CX6_L CX6_L VSS 6f
Cw_CX6_H CX6_H VSS 6f

* CX7 driver
XMCX7_DN1 CX7_L CX7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX7_DP1 CX7_L CX7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMCX7_DN2 CX7_H CX7_L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCX7_DP2 CX7_H CX7_L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Cw_CX7_L CX7_L VSS 6f
Cw_CX7_H CX7_H VSS 6f

.ends dac_sampler
