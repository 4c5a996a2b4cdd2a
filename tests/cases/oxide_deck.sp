oxide listing test deck
Vdd vdd 0 1.2
Vss vss 0 0
Xfirst vdd vss vb ctl plate1 boosted_pair
Xsecond vdd 0 vb ctl2 plate2 outer
Xlogic ctl ctl2 plain_logic
Xboot vdd vss plate3 other3 ctl3 plate_boot
Xthick vdd vss vb ctl4 plate4 other4 thick_driver
.control
* an X line in .control is not an instance
.endc
.end
