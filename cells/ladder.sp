* ==========================================================================
* ladder.sp  Reference ladder for thresholds and calibration levels
* ==========================================================================
.subckt ladder vrefp vrefn t75p t37p t37n t75n vss

* 16 units of 37.5 mV from vrefn up
* 4 x 6 um: about 410 ohm. The ladder's current drops across the package's
* 10 ohm on each reference, and that drop shrinks the DAC's reference and
* raises the converter's slope, so it is kept near 90 uA (1.8 mV). The
* calibration taps still settle stage 1's 2.6 pF in 4 tracking cycles
* with about 10 time constants.
Xr1    n1     vrefn  vss rppd w=4u l=6u
Xr2    n2     n1     vss rppd w=4u l=6u
Xr3    n3     n2     vss rppd w=4u l=6u
Xr4    n4     n3     vss rppd w=4u l=6u
Xr5    n5     n4     vss rppd w=4u l=6u
Xr6    t75n   n5     vss rppd w=4u l=6u
Xr7    t37n   t75n   vss rppd w=4u l=6u
Xr8    n8     t37n   vss rppd w=4u l=6u
Xr9    t37p   n8     vss rppd w=4u l=6u
Xr10   t75p   t37p   vss rppd w=4u l=6u
Xr11   n11    t75p   vss rppd w=4u l=6u
Xr12   n12    n11    vss rppd w=4u l=6u
Xr13   n13    n12    vss rppd w=4u l=6u
Xr14   n14    n13    vss rppd w=4u l=6u
Xr15   n15    n14    vss rppd w=4u l=6u
Xr16   vrefp  n15    vss rppd w=4u l=6u

* wire loads
Xwt75p  t75p   vss cparasitic c=5f
Xwt37p  t37p   vss cparasitic c=5f
Xwt37n  t37n   vss cparasitic c=5f
Xwt75n  t75n   vss cparasitic c=5f

.ends ladder
