millrace-adc residue2: stage 2 at its own timing, stage 1 ahead, SAR behind
* ==========================================================================
* residue2.sp  Stage-2 residue: steps, live code, line and memory
* ==========================================================================

.include ../cells/mdac1.sp
.include ../cells/mdac2.sp
.include ../cells/sar.sp

* --------------------------------------------------------------------------
* Supplies, references, bias
* --------------------------------------------------------------------------

vdda  vdda  0 pwl(0 0 100n {vdd})
vddd  vddd  0 pwl(0 0 100n {vddd})
vrefp refp  0 pwl(0 0 100n {vrefp})
vrefn refn  0 pwl(0 0 100n {vrefn})
vvcm  refcm 0 pwl(0 0 100n {vcm})
rrefp refp  vrefp 10
rrefn refn  vrefn 10
rvcm  refcm vcm   10
xdcp  vrefp 0 cap_cmim w=80u l=80u
xdcn  vrefn 0 cap_cmim w=80u l=80u
xdcm  vcm   0 cap_cmim w=80u l=80u
ibias 0 ibias pwl(0 0 100n 10u)

xlad  vrefp vrefn t75p t37p t37n t75n 0 ladder
xbias ibias obias1 obias2 cmref1 cmref2 vdda 0 bias

* --------------------------------------------------------------------------
* Sequence of normal frames
* --------------------------------------------------------------------------

* The controller's registers change just after each rising edge, so the
* stand-ins switch 50 ps after the edge. Frames start at 5 ns + 100 k ns.
vclk   clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk   clksrc clkin 50
xck    clk clkin vddd 0 sg13g2_buf_2
vseq1  seq1   0 pulse(0 {vddd} 5.05n 100p 100p 19.9n 100n)
vseq2  seq2   0 pulse({vddd} 0 5.05n 100p 100p 19.9n 100n)
vseq3  seq3   0 pulse(0 {vddd} 5.05n 100p 100p 19.9n 100n)
vmux0  mux0   0 pwl(0 0 100n {vddd})

* Stage 1 is held at code 0 as in calibration, so the stage-2 input is
* twice the converter input.
vforce1 force1 0 pwl(0 0 100n {vddd})
vf1lo   f1lo   0 pwl(0 0 100n {vddd})

xph clk seq1 seq2 seq3 0 force1 0 f1lo force2 f2hi f2lo c1hi c1lo c2hi c2lo
+ s1_rst s1_trk s1_hold s1_cmp s1_dac d1hi d1lo
+ s2_rst s2_trk s2_hold s2_cmp s2_dac d2hi d2lo sar_trk sar_clk vddd 0 phase_gen

* --------------------------------------------------------------------------
* Input
* --------------------------------------------------------------------------

* Sixteen conversions, k = 1 to 16, each sampled by stage 1 at 325 ns +
* 100 k ns and changed 35 ns later. Stage-2 inputs in order (V, forced code
* in brackets):
*   memory      -0.5  0.05  0.5  0.05
*   levels      -0.4  0.4  -0.2  0.175  -0.1  0.1
*   steps        0.15 (0)  0.15 (+1)  -0.15 (-1)  -0.15 (0)
*   live/forced -0.2  0.175 (+1)
* Neighbours alternate in sign, because a ramp would hide memory.
vinp inpsrc 0 pwl(0 {vcm-0.12500} 459.95n {vcm-0.12500}
+ 461.95n {vcm+0.01250} 559.95n {vcm+0.01250} 561.95n {vcm+0.12500}
+ 659.95n {vcm+0.12500} 661.95n {vcm+0.01250} 759.95n {vcm+0.01250}
+ 761.95n {vcm-0.10000} 859.95n {vcm-0.10000} 861.95n {vcm+0.10000}
+ 959.95n {vcm+0.10000} 961.95n {vcm-0.05000} 1059.95n {vcm-0.05000}
+ 1061.95n {vcm+0.04375} 1159.95n {vcm+0.04375} 1161.95n {vcm-0.02500}
+ 1259.95n {vcm-0.02500} 1261.95n {vcm+0.02500} 1359.95n {vcm+0.02500}
+ 1361.95n {vcm+0.03750} 1459.95n {vcm+0.03750} 1461.95n {vcm+0.03750}
+ 1559.95n {vcm+0.03750} 1561.95n {vcm-0.03750} 1659.95n {vcm-0.03750}
+ 1661.95n {vcm-0.03750} 1759.95n {vcm-0.03750} 1761.95n {vcm-0.05000}
+ 1859.95n {vcm-0.05000} 1861.95n {vcm+0.04375})
vinn innsrc 0 pwl(0 {vcm+0.12500} 459.95n {vcm+0.12500}
+ 461.95n {vcm-0.01250} 559.95n {vcm-0.01250} 561.95n {vcm-0.12500}
+ 659.95n {vcm-0.12500} 661.95n {vcm-0.01250} 759.95n {vcm-0.01250}
+ 761.95n {vcm+0.10000} 859.95n {vcm+0.10000} 861.95n {vcm-0.10000}
+ 959.95n {vcm-0.10000} 961.95n {vcm+0.05000} 1059.95n {vcm+0.05000}
+ 1061.95n {vcm-0.04375} 1159.95n {vcm-0.04375} 1161.95n {vcm+0.02500}
+ 1259.95n {vcm+0.02500} 1261.95n {vcm-0.02500} 1359.95n {vcm-0.02500}
+ 1361.95n {vcm-0.03750} 1459.95n {vcm-0.03750} 1461.95n {vcm-0.03750}
+ 1559.95n {vcm-0.03750} 1561.95n {vcm+0.03750} 1659.95n {vcm+0.03750}
+ 1661.95n {vcm+0.03750} 1759.95n {vcm+0.03750} 1761.95n {vcm+0.05000}
+ 1859.95n {vcm+0.05000} 1861.95n {vcm-0.04375})
rinp  inpsrc vinp 100
rinn  innsrc vinn 100

* --------------------------------------------------------------------------
* Forced stage-2 codes
* --------------------------------------------------------------------------

* Loaded at edge 5 of the frame before stage 2 samples, as the controller
* does. As (force2, f2hi, f2lo), +1 is (1,1,1), 0 is (1,0,1) and -1 is
* (1,0,0).
vforce2 force2 0 pwl(0 0 1455.05n 0 1455.15n {vddd} 1855.05n {vddd}
+ 1855.15n 0 1955.05n 0 1955.15n {vddd})
vf2hi f2hi 0 pwl(0 0 1555.05n 0 1555.15n {vddd} 1655.05n {vddd} 1655.15n 0
+ 1955.05n 0 1955.15n {vddd})
vf2lo f2lo 0 pwl(0 0 1455.05n 0 1455.15n {vddd} 1655.05n {vddd} 1655.15n 0
+ 1755.05n 0 1755.15n {vddd} 1855.05n {vddd} 1855.15n 0 1955.05n 0
+ 1955.15n {vddd})

* --------------------------------------------------------------------------
* SAR bits
* --------------------------------------------------------------------------

* Each frame runs the successive approximation of the residue sampled at
* its edge 2, bit by bit at edges 3 to 9, and returns to midscale at the
* next edge 0. The array therefore meets stage 2 with the previous
* conversion on its bottom plates, and the references carry the
* code-dependent kick of the return to midscale. Codes are the ideal ones
* for a gain of 2.03 and a step of 0.618 V, within two codes of the present
* stage 2's, and frames before the first conversion repeat its code.
* The SAR comparator is not clocked (sar_en low) to save run time, because
* it is cut off from stage 2 whenever it would decide.
vq9 q9 0 pwl(0 0 100n {vddd} 135.05n {vddd} 135.15n 0 205.05n 0
+ 205.15n {vddd} 235.05n {vddd} 235.15n 0 305.05n 0 305.15n {vddd}
+ 335.05n {vddd} 335.15n 0 405.05n 0 405.15n {vddd} 435.05n {vddd} 435.15n 0
+ 505.05n 0 505.15n {vddd} 535.05n {vddd} 535.15n 0 605.05n 0 605.15n {vddd}
+ 935.05n {vddd} 935.15n 0 1005.05n 0 1005.15n {vddd} 1235.05n {vddd}
+ 1235.15n 0 1305.05n 0 1305.15n {vddd} 1335.05n {vddd} 1335.15n 0
+ 1405.05n 0 1405.15n {vddd} 1635.05n {vddd} 1635.15n 0 1705.05n 0
+ 1705.15n {vddd} 1835.05n {vddd} 1835.15n 0 1905.05n 0 1905.15n {vddd})
vq8 q8 0 pwl(0 0 135.05n 0 135.15n {vddd} 145.05n {vddd} 145.15n 0 235.05n 0
+ 235.15n {vddd} 245.05n {vddd} 245.15n 0 335.05n 0 335.15n {vddd}
+ 345.05n {vddd} 345.15n 0 435.05n 0 435.15n {vddd} 445.05n {vddd} 445.15n 0
+ 535.05n 0 535.15n {vddd} 545.05n {vddd} 545.15n 0 635.05n 0 635.15n {vddd}
+ 645.05n {vddd} 645.15n 0 735.05n 0 735.15n {vddd} 805.05n {vddd} 805.15n 0
+ 835.05n 0 835.15n {vddd} 845.05n {vddd} 845.15n 0 935.05n 0 935.15n {vddd}
+ 1005.05n {vddd} 1005.15n 0 1035.05n 0 1035.15n {vddd} 1045.05n {vddd}
+ 1045.15n 0 1135.05n 0 1135.15n {vddd} 1145.05n {vddd} 1145.15n 0
+ 1235.05n 0 1235.15n {vddd} 1305.05n {vddd} 1305.15n 0 1335.05n 0
+ 1335.15n {vddd} 1405.05n {vddd} 1405.15n 0 1435.05n 0 1435.15n {vddd}
+ 1445.05n {vddd} 1445.15n 0 1535.05n 0 1535.15n {vddd} 1605.05n {vddd}
+ 1605.15n 0 1635.05n 0 1635.15n {vddd} 1645.05n {vddd} 1645.15n 0
+ 1735.05n 0 1735.15n {vddd} 1805.05n {vddd} 1805.15n 0 1835.05n 0
+ 1835.15n {vddd} 1845.05n {vddd} 1845.15n 0 1935.05n 0 1935.15n {vddd}
+ 1945.05n {vddd} 1945.15n 0)
vq7 q7 0 pwl(0 0 145.05n 0 145.15n {vddd} 205.05n {vddd} 205.15n 0 245.05n 0
+ 245.15n {vddd} 305.05n {vddd} 305.15n 0 345.05n 0 345.15n {vddd}
+ 405.05n {vddd} 405.15n 0 445.05n 0 445.15n {vddd} 505.05n {vddd} 505.15n 0
+ 545.05n 0 545.15n {vddd} 605.05n {vddd} 605.15n 0 645.05n 0 645.15n {vddd}
+ 655.05n {vddd} 655.15n 0 745.05n 0 745.15n {vddd} 755.05n {vddd} 755.15n 0
+ 845.05n 0 845.15n {vddd} 855.05n {vddd} 855.15n 0 945.05n 0 945.15n {vddd}
+ 955.05n {vddd} 955.15n 0 1045.05n 0 1045.15n {vddd} 1105.05n {vddd}
+ 1105.15n 0 1145.05n 0 1145.15n {vddd} 1205.05n {vddd} 1205.15n 0
+ 1245.05n 0 1245.15n {vddd} 1255.05n {vddd} 1255.15n 0 1345.05n 0
+ 1345.15n {vddd} 1355.05n {vddd} 1355.15n 0 1445.05n 0 1445.15n {vddd}
+ 1505.05n {vddd} 1505.15n 0 1545.05n 0 1545.15n {vddd} 1555.05n {vddd}
+ 1555.15n 0 1645.05n 0 1645.15n {vddd} 1705.05n {vddd} 1705.15n 0
+ 1745.05n 0 1745.15n {vddd} 1755.05n {vddd} 1755.15n 0 1845.05n 0
+ 1845.15n {vddd} 1905.05n {vddd} 1905.15n 0 1945.05n 0 1945.15n {vddd}
+ 2005.05n {vddd} 2005.15n 0)
vq6 q6 0 pwl(0 0 155.05n 0 155.15n {vddd} 165.05n {vddd} 165.15n 0 255.05n 0
+ 255.15n {vddd} 265.05n {vddd} 265.15n 0 355.05n 0 355.15n {vddd}
+ 365.05n {vddd} 365.15n 0 455.05n 0 455.15n {vddd} 465.05n {vddd} 465.15n 0
+ 555.05n 0 555.15n {vddd} 565.05n {vddd} 565.15n 0 655.05n 0 655.15n {vddd}
+ 705.05n {vddd} 705.15n 0 755.05n 0 755.15n {vddd} 805.05n {vddd} 805.15n 0
+ 855.05n 0 855.15n {vddd} 905.05n {vddd} 905.15n 0 955.05n 0 955.15n {vddd}
+ 1005.05n {vddd} 1005.15n 0 1055.05n 0 1055.15n {vddd} 1065.05n {vddd}
+ 1065.15n 0 1155.05n 0 1155.15n {vddd} 1165.05n {vddd} 1165.15n 0
+ 1255.05n 0 1255.15n {vddd} 1265.05n {vddd} 1265.15n 0 1355.05n 0
+ 1355.15n {vddd} 1405.05n {vddd} 1405.15n 0 1455.05n 0 1455.15n {vddd}
+ 1465.05n {vddd} 1465.15n 0 1555.05n 0 1555.15n {vddd} 1565.05n {vddd}
+ 1565.15n 0 1655.05n 0 1655.15n {vddd} 1705.05n {vddd} 1705.15n 0
+ 1755.05n 0 1755.15n {vddd} 1765.05n {vddd} 1765.15n 0 1855.05n 0
+ 1855.15n {vddd} 1905.05n {vddd} 1905.15n 0 1955.05n 0 1955.15n {vddd}
+ 1965.05n {vddd} 1965.15n 0)
vq5 q5 0 pwl(0 0 165.05n 0 165.15n {vddd} 205.05n {vddd} 205.15n 0 265.05n 0
+ 265.15n {vddd} 305.05n {vddd} 305.15n 0 365.05n 0 365.15n {vddd}
+ 405.05n {vddd} 405.15n 0 465.05n 0 465.15n {vddd} 505.05n {vddd} 505.15n 0
+ 565.05n 0 565.15n {vddd} 605.05n {vddd} 605.15n 0 665.05n 0 665.15n {vddd}
+ 675.05n {vddd} 675.15n 0 765.05n 0 765.15n {vddd} 775.05n {vddd} 775.15n 0
+ 865.05n 0 865.15n {vddd} 875.05n {vddd} 875.15n 0 965.05n 0 965.15n {vddd}
+ 975.05n {vddd} 975.15n 0 1065.05n 0 1065.15n {vddd} 1105.05n {vddd}
+ 1105.15n 0 1165.05n 0 1165.15n {vddd} 1205.05n {vddd} 1205.15n 0
+ 1265.05n 0 1265.15n {vddd} 1275.05n {vddd} 1275.15n 0 1365.05n 0
+ 1365.15n {vddd} 1375.05n {vddd} 1375.15n 0 1465.05n 0 1465.15n {vddd}
+ 1505.05n {vddd} 1505.15n 0 1565.05n 0 1565.15n {vddd} 1575.05n {vddd}
+ 1575.15n 0 1665.05n 0 1665.15n {vddd} 1705.05n {vddd} 1705.15n 0
+ 1765.05n 0 1765.15n {vddd} 1775.05n {vddd} 1775.15n 0 1865.05n 0
+ 1865.15n {vddd} 1905.05n {vddd} 1905.15n 0 1965.05n 0 1965.15n {vddd}
+ 2005.05n {vddd} 2005.15n 0)
vq4 q4 0 pwl(0 0 175.05n 0 175.15n {vddd} 185.05n {vddd} 185.15n 0 275.05n 0
+ 275.15n {vddd} 285.05n {vddd} 285.15n 0 375.05n 0 375.15n {vddd}
+ 385.05n {vddd} 385.15n 0 475.05n 0 475.15n {vddd} 485.05n {vddd} 485.15n 0
+ 575.05n 0 575.15n {vddd} 585.05n {vddd} 585.15n 0 675.05n 0 675.15n {vddd}
+ 705.05n {vddd} 705.15n 0 775.05n 0 775.15n {vddd} 805.05n {vddd} 805.15n 0
+ 875.05n 0 875.15n {vddd} 905.05n {vddd} 905.15n 0 975.05n 0 975.15n {vddd}
+ 1005.05n {vddd} 1005.15n 0 1075.05n 0 1075.15n {vddd} 1085.05n {vddd}
+ 1085.15n 0 1175.05n 0 1175.15n {vddd} 1205.05n {vddd} 1205.15n 0
+ 1275.05n 0 1275.15n {vddd} 1305.05n {vddd} 1305.15n 0 1375.05n 0
+ 1375.15n {vddd} 1405.05n {vddd} 1405.15n 0 1475.05n 0 1475.15n {vddd}
+ 1485.05n {vddd} 1485.15n 0 1575.05n 0 1575.15n {vddd} 1585.05n {vddd}
+ 1585.15n 0 1675.05n 0 1675.15n {vddd} 1705.05n {vddd} 1705.15n 0
+ 1775.05n 0 1775.15n {vddd} 1785.05n {vddd} 1785.15n 0 1875.05n 0
+ 1875.15n {vddd} 1905.05n {vddd} 1905.15n 0 1975.05n 0 1975.15n {vddd}
+ 2005.05n {vddd} 2005.15n 0)
vq3 q3 0 pwl(0 0 185.05n 0 185.15n {vddd} 205.05n {vddd} 205.15n 0 285.05n 0
+ 285.15n {vddd} 305.05n {vddd} 305.15n 0 385.05n 0 385.15n {vddd}
+ 405.05n {vddd} 405.15n 0 485.05n 0 485.15n {vddd} 505.05n {vddd} 505.15n 0
+ 585.05n 0 585.15n {vddd} 605.05n {vddd} 605.15n 0 685.05n 0 685.15n {vddd}
+ 695.05n {vddd} 695.15n 0 785.05n 0 785.15n {vddd} 795.05n {vddd} 795.15n 0
+ 885.05n 0 885.15n {vddd} 895.05n {vddd} 895.15n 0 985.05n 0 985.15n {vddd}
+ 1005.05n {vddd} 1005.15n 0 1085.05n 0 1085.15n {vddd} 1095.05n {vddd}
+ 1095.15n 0 1185.05n 0 1185.15n {vddd} 1195.05n {vddd} 1195.15n 0
+ 1285.05n 0 1285.15n {vddd} 1305.05n {vddd} 1305.15n 0 1385.05n 0
+ 1385.15n {vddd} 1395.05n {vddd} 1395.15n 0 1485.05n 0 1485.15n {vddd}
+ 1505.05n {vddd} 1505.15n 0 1585.05n 0 1585.15n {vddd} 1595.05n {vddd}
+ 1595.15n 0 1685.05n 0 1685.15n {vddd} 1695.05n {vddd} 1695.15n 0
+ 1785.05n 0 1785.15n {vddd} 1805.05n {vddd} 1805.15n 0 1885.05n 0
+ 1885.15n {vddd} 1905.05n {vddd} 1905.15n 0 1985.05n 0 1985.15n {vddd}
+ 1995.05n {vddd} 1995.15n 0)
vq2 q2 0 pwl(0 0 195.05n 0 195.15n {vddd} 205.05n {vddd} 205.15n 0 295.05n 0
+ 295.15n {vddd} 305.05n {vddd} 305.15n 0 395.05n 0 395.15n {vddd}
+ 405.05n {vddd} 405.15n 0 495.05n 0 495.15n {vddd} 505.05n {vddd} 505.15n 0
+ 595.05n 0 595.15n {vddd} 605.05n {vddd} 605.15n 0 695.05n 0 695.15n {vddd}
+ 705.05n {vddd} 705.15n 0 795.05n 0 795.15n {vddd} 805.05n {vddd} 805.15n 0
+ 895.05n 0 895.15n {vddd} 905.05n {vddd} 905.15n 0 995.05n 0 995.15n {vddd}
+ 1005.05n {vddd} 1005.15n 0 1095.05n 0 1095.15n {vddd} 1105.05n {vddd}
+ 1105.15n 0 1195.05n 0 1195.15n {vddd} 1205.05n {vddd} 1205.15n 0
+ 1295.05n 0 1295.15n {vddd} 1305.05n {vddd} 1305.15n 0 1395.05n 0
+ 1395.15n {vddd} 1405.05n {vddd} 1405.15n 0 1495.05n 0 1495.15n {vddd}
+ 1505.05n {vddd} 1505.15n 0 1595.05n 0 1595.15n {vddd} 1605.05n {vddd}
+ 1605.15n 0 1695.05n 0 1695.15n {vddd} 1705.05n {vddd} 1705.15n 0
+ 1795.05n 0 1795.15n {vddd} 1805.05n {vddd} 1805.15n 0 1895.05n 0
+ 1895.15n {vddd} 1905.05n {vddd} 1905.15n 0 1995.05n 0 1995.15n {vddd}
+ 2005.05n {vddd} 2005.15n 0)
vq1 q1 0 0
vq0 q0 0 0

* --------------------------------------------------------------------------
* Stages
* --------------------------------------------------------------------------

xst1 vinp vinn t75p t37p t37n t75n mux0 0 0 0 0
+ s1_rst s1_trk s1_hold s1_cmp s1_dac d1hi d1lo c1hi c1lo r1p r1n
+ obias1 cmref1 vcm vrefp vrefn vdda 0 mdac1

xst2 r1p r1n t75p t75n s2_rst s2_trk s2_hold s2_cmp s2_dac d2hi d2lo
+ c2hi c2lo r2p r2n obias2 cmref2 vcm vrefp vrefn vdda 0 mdac2

xsar r2p r2n sar_trk sar_clk q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 cmp
+ vcm vrefp vrefn vdda 0 sar

.control
option klu
save r1p r1n r2p r2n d2hi d2lo
tran 1n 2025.3n
let in_diff = v(r1p)-v(r1n)
let out_diff = v(r2p)-v(r2n)

* input 0.5 ns before stage 2 samples it, output and code 0.5 ns before
* the SAR samples it
meas tran x1 find in_diff at=504.5n
meas tran r1 find out_diff at=524.5n
meas tran hi1 find v(d2hi) at=524.5n
meas tran lo1 find v(d2lo) at=524.5n
meas tran x2 find in_diff at=604.5n
meas tran r2 find out_diff at=624.5n
meas tran hi2 find v(d2hi) at=624.5n
meas tran lo2 find v(d2lo) at=624.5n
meas tran x3 find in_diff at=704.5n
meas tran r3 find out_diff at=724.5n
meas tran hi3 find v(d2hi) at=724.5n
meas tran lo3 find v(d2lo) at=724.5n
meas tran x4 find in_diff at=804.5n
meas tran r4 find out_diff at=824.5n
meas tran hi4 find v(d2hi) at=824.5n
meas tran lo4 find v(d2lo) at=824.5n
meas tran x5 find in_diff at=904.5n
meas tran r5 find out_diff at=924.5n
meas tran hi5 find v(d2hi) at=924.5n
meas tran lo5 find v(d2lo) at=924.5n
meas tran x6 find in_diff at=1004.5n
meas tran r6 find out_diff at=1024.5n
meas tran hi6 find v(d2hi) at=1024.5n
meas tran lo6 find v(d2lo) at=1024.5n
meas tran x7 find in_diff at=1104.5n
meas tran r7 find out_diff at=1124.5n
meas tran hi7 find v(d2hi) at=1124.5n
meas tran lo7 find v(d2lo) at=1124.5n
meas tran x8 find in_diff at=1204.5n
meas tran r8 find out_diff at=1224.5n
meas tran hi8 find v(d2hi) at=1224.5n
meas tran lo8 find v(d2lo) at=1224.5n
meas tran x9 find in_diff at=1304.5n
meas tran r9 find out_diff at=1324.5n
meas tran hi9 find v(d2hi) at=1324.5n
meas tran lo9 find v(d2lo) at=1324.5n
meas tran x10 find in_diff at=1404.5n
meas tran r10 find out_diff at=1424.5n
meas tran hi10 find v(d2hi) at=1424.5n
meas tran lo10 find v(d2lo) at=1424.5n
meas tran x11 find in_diff at=1504.5n
meas tran r11 find out_diff at=1524.5n
meas tran hi11 find v(d2hi) at=1524.5n
meas tran lo11 find v(d2lo) at=1524.5n
meas tran x12 find in_diff at=1604.5n
meas tran r12 find out_diff at=1624.5n
meas tran hi12 find v(d2hi) at=1624.5n
meas tran lo12 find v(d2lo) at=1624.5n
meas tran x13 find in_diff at=1704.5n
meas tran r13 find out_diff at=1724.5n
meas tran hi13 find v(d2hi) at=1724.5n
meas tran lo13 find v(d2lo) at=1724.5n
meas tran x14 find in_diff at=1804.5n
meas tran r14 find out_diff at=1824.5n
meas tran hi14 find v(d2hi) at=1824.5n
meas tran lo14 find v(d2lo) at=1824.5n
meas tran x15 find in_diff at=1904.5n
meas tran r15 find out_diff at=1924.5n
meas tran hi15 find v(d2hi) at=1924.5n
meas tran lo15 find v(d2lo) at=1924.5n
meas tran x16 find in_diff at=2004.5n
meas tran r16 find out_diff at=2024.5n
meas tran hi16 find v(d2hi) at=2024.5n
meas tran lo16 find v(d2lo) at=2024.5n

rusage all
.endc
