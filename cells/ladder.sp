* ==========================================================================
* ladder.sp  Reference ladder for thresholds and calibration levels
* ==========================================================================
.subckt ladder vrefp vrefn t75p t37p t37n t75n vss

* 16 units of 37.5 mV from vrefn up
* 4 x 1.8 um: 135 ohm typical and 146 ohm at wcs with contacts, 0.6 %
* unit mismatch, so a tap sigma under 0.5 mV
Xr1    n1     vrefn  vss rppd w=4u l=1.8u
Xr2    n2     n1     vss rppd w=4u l=1.8u
Xr3    n3     n2     vss rppd w=4u l=1.8u
Xr4    n4     n3     vss rppd w=4u l=1.8u
Xr5    n5     n4     vss rppd w=4u l=1.8u
Xr6    t75n   n5     vss rppd w=4u l=1.8u
Xr7    t37n   t75n   vss rppd w=4u l=1.8u
Xr8    n8     t37n   vss rppd w=4u l=1.8u
Xr9    t37p   n8     vss rppd w=4u l=1.8u
Xr10   t75p   t37p   vss rppd w=4u l=1.8u
Xr11   n11    t75p   vss rppd w=4u l=1.8u
Xr12   n12    n11    vss rppd w=4u l=1.8u
Xr13   n13    n12    vss rppd w=4u l=1.8u
Xr14   n14    n13    vss rppd w=4u l=1.8u
Xr15   n15    n14    vss rppd w=4u l=1.8u
Xr16   vrefp  n15    vss rppd w=4u l=1.8u

* wire loads
Xwt75p  t75p   vss cparasitic c=5f
Xwt37p  t37p   vss cparasitic c=5f
Xwt37n  t37n   vss cparasitic c=5f
Xwt75n  t75n   vss cparasitic c=5f

.ends ladder
