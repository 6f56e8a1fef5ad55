* ==========================================================================
* subadc.sp  1.5-bit sub-ADC, two comparators on the ladder taps
* ==========================================================================
.subckt subadc vinp vinn t75p t75n clk dhi dlo vdd vss

* dhi: (vinp - vinn) above +150 mV
Xhi    vinp vinn t75p t75n clk dhi dhib vdd vss comparator

* dlo: (vinp - vinn) above -150 mV
Xlo    vinp vinn t75n t75p clk dlo dlob vdd vss comparator

* kickback reservoirs
* 26 x 26 um (1 pF) per tap: the taps (500 ohm) fall about 50 mV at the
* strobe without them while the inputs hardly move, and that common-mode
* difference shifts both thresholds about 13 mV toward zero at tt
Xktp   t75p vss cap_cmim w=26u l=26u
Xktn   t75n vss cap_cmim w=26u l=26u

* wire loads
Xwip   vinp vss cparasitic c=5f
Xwin   vinn vss cparasitic c=5f
Xwtp   t75p vss cparasitic c=5f
Xwtn   t75n vss cparasitic c=5f
Xwck   clk  vss cparasitic c=3f

.ends subadc
