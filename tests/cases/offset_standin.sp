* comparator stand-in for the offset bench's own checks
.param vdd=1.2 vdiff=0 trip=3m mode=0

* mode 0 decides at vdiff = trip, mode 1 leaves the decision at mid-rail, mode 2 leaves the
* strongarm in reset with the SR latch at a logic level
.param high={vdiff > trip ? vdd : 0}
.param decision={mode == 1 ? vdd/2 : high}
.param positive={mode == 2 ? vdd : high}
.param negative={mode == 2 ? vdd : vdd - high}

Vdd vdd 0 {vdd}
Vdec dec 0 {decision}
Vlatp latp 0 {positive}
Vlatn latn 0 {negative}
Rdec dec 0 1meg
