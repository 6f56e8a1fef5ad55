* ==========================================================================
* sar_dac.sp  Binary cap_cmim SAR array with calibration units
* ==========================================================================

* inp inn    stage-2 outputs, sampled on the bottom plates of b7..b0, each
*            on the other side's array, since a bottom-plate sample reaches
*            the top plate with its sign turned
* topp topn  top plates, to the SAR comparator
* trk trkb   sampling phase and its complement
* q9..q2     SAR bits b7..b0, q1 half-LSB unit, q0 quarter-LSB unit
.subckt sar_dac inp inn topp topn trk trkb q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vcm vrefp vrefn vdd vss

* --------------------------------------------------------------------------
* Bottom-plate sampling
* --------------------------------------------------------------------------

* The sample is taken when the top plates let go of vcm, and the bottom
* plates leave the input after that. The input and every DAC step then see
* the binary array alone, so the top plates' parasitic (about 4.5 % of the
* array) no longer shrinks the SAR's LSB against its input.
xsp vcm topp trk trkb vdd vss sar_switch
xsn vcm topn trk trkb vdd vss sar_switch

* Bottom switches open four buffers after the top switches (trkd). With two,
* the plates moved at ss_cold while the top switches still conducted. The
* drivers take the plates one buffer later (trke).
xdt1  trk1  trk  vdd vss sg13g2_buf_1
xdt2  trk2  trk1 vdd vss sg13g2_buf_1
xdt3  trk3  trk2 vdd vss sg13g2_buf_1
xdtd  trkd  trk3 vdd vss sg13g2_buf_2
xdtdb trkdb trkd vdd vss sg13g2_inv_2
xdte  trke  trkd vdd vss sg13g2_buf_2
xdteb trkeb trke vdd vss sg13g2_inv_2

* boosted gates: each side's input, and vcm
* The switches on vcm need a gate of their own. On the input's gate they
* held 1.79 V of oxide with the input at vdd at ff_hot.
xbgp inn bgp trkd trkdb vdd vss bootstrap_gate
xbgn inp bgn trkd trkdb vdd vss bootstrap_gate
xbgm vcm bgm trkd trkdb vdd vss bootstrap_gate

* bottom switches, sized with the weight
* Transmission gates left the plates up to 9 mV short of the input at
* ss_cold. The plates of b2 and b1 (6 of 255 units) take vcm, so the SAR
* resolves 249/255 of the array's codes a volt and the converter's slope
* stays in its row with the span above 1030.
xtp9n inn bgp bp9 vss sg13_lv_nmos w=8u   l=0.13u
xtp8n inn bgp bp8 vss sg13_lv_nmos w=4u   l=0.13u
xtp7n inn bgp bp7 vss sg13_lv_nmos w=2u   l=0.13u
xtp6n inn bgp bp6 vss sg13_lv_nmos w=1u l=0.13u
xtp5n inn bgp bp5 vss sg13_lv_nmos w=0.6u l=0.13u
xtp4n vcm bgm bp4 vss sg13_lv_nmos w=0.6u l=0.13u
xtp3n vcm bgm bp3 vss sg13_lv_nmos w=0.6u l=0.13u
xtp2n inn bgp bp2 vss sg13_lv_nmos w=0.6u l=0.13u

xtn9n inp bgn bn9 vss sg13_lv_nmos w=8u   l=0.13u
xtn8n inp bgn bn8 vss sg13_lv_nmos w=4u   l=0.13u
xtn7n inp bgn bn7 vss sg13_lv_nmos w=2u   l=0.13u
xtn6n inp bgn bn6 vss sg13_lv_nmos w=1u l=0.13u
xtn5n inp bgn bn5 vss sg13_lv_nmos w=0.6u l=0.13u
xtn4n vcm bgm bn4 vss sg13_lv_nmos w=0.6u l=0.13u
xtn3n vcm bgm bn3 vss sg13_lv_nmos w=0.6u l=0.13u
xtn2n inp bgn bn2 vss sg13_lv_nmos w=0.6u l=0.13u

* --------------------------------------------------------------------------
* Binary array
* --------------------------------------------------------------------------

* Unit 1.2 um x 1.2 um, 2.35 fF, near the smallest MIM that takes a via.
* Every weight is built of units so that edge capacitance scales with it.
xc9p topp bp9 cap_cmim w=1.2u l=1.2u m=128
xc8p topp bp8 cap_cmim w=1.2u l=1.2u m=64
xc7p topp bp7 cap_cmim w=1.2u l=1.2u m=32
xc6p topp bp6 cap_cmim w=1.2u l=1.2u m=16
xc5p topp bp5 cap_cmim w=1.2u l=1.2u m=8
xc4p topp bp4 cap_cmim w=1.2u l=1.2u m=4
xc3p topp bp3 cap_cmim w=1.2u l=1.2u m=2
xc2p topp bp2 cap_cmim w=1.2u l=1.2u m=1

xc9n topn bn9 cap_cmim w=1.2u l=1.2u m=128
xc8n topn bn8 cap_cmim w=1.2u l=1.2u m=64
xc7n topn bn7 cap_cmim w=1.2u l=1.2u m=32
xc6n topn bn6 cap_cmim w=1.2u l=1.2u m=16
xc5n topn bn5 cap_cmim w=1.2u l=1.2u m=8
xc4n topn bn4 cap_cmim w=1.2u l=1.2u m=4
xc3n topn bn3 cap_cmim w=1.2u l=1.2u m=2
xc2n topn bn2 cap_cmim w=1.2u l=1.2u m=1

* --------------------------------------------------------------------------
* Calibration units
* --------------------------------------------------------------------------

* Half and quarter LSB from units in series. Their inner nodes are reset
* to vrefn while tracking, because nothing else holds them.
xh1p topp hp1 cap_cmim w=1.2u l=1.2u
xh2p hp1 bp1 cap_cmim w=1.2u l=1.2u
xhrp hp1 trk vrefn vss sg13_lv_nmos w=0.3u l=0.13u

xq1p topp qp1 cap_cmim w=1.2u l=1.2u
xq2p qp1 qp2 cap_cmim w=1.2u l=1.2u
xq3p qp2 qp3 cap_cmim w=1.2u l=1.2u
xq4p qp3 bp0 cap_cmim w=1.2u l=1.2u
xqr1p qp1 trk vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xqr2p qp2 trk vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xqr3p qp3 trk vrefn vss sg13_lv_nmos w=0.3u l=0.13u

xh1n topn hn1 cap_cmim w=1.2u l=1.2u
xh2n hn1 bn1 cap_cmim w=1.2u l=1.2u
xhrn hn1 trk vrefn vss sg13_lv_nmos w=0.3u l=0.13u

xq1n topn qn1 cap_cmim w=1.2u l=1.2u
xq2n qn1 qn2 cap_cmim w=1.2u l=1.2u
xq3n qn2 qn3 cap_cmim w=1.2u l=1.2u
xq4n qn3 bn0 cap_cmim w=1.2u l=1.2u
xqr1n qn1 trk vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xqr2n qn2 trk vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xqr3n qn3 trk vrefn vss sg13_lv_nmos w=0.3u l=0.13u

* --------------------------------------------------------------------------
* Bit inputs
* --------------------------------------------------------------------------

* The p side takes each bit through a buffer and the n side through an
* inverter, so both drivers switch within one gate delay of each other.
xbf9 qa9 q9 vdd vss sg13g2_buf_2
xbf8 qa8 q8 vdd vss sg13g2_buf_1
xbf7 qa7 q7 vdd vss sg13g2_buf_1
xbf6 qa6 q6 vdd vss sg13g2_buf_1
xbf5 qa5 q5 vdd vss sg13g2_buf_1
xbf4 qa4 q4 vdd vss sg13g2_buf_1
xbf3 qa3 q3 vdd vss sg13g2_buf_1
xbf2 qa2 q2 vdd vss sg13g2_buf_1
xbf1 qa1 q1 vdd vss sg13g2_buf_1
xbf0 qa0 q0 vdd vss sg13g2_buf_1

xiv9 qb9 q9 vdd vss sg13g2_inv_2
xiv8 qb8 q8 vdd vss sg13g2_inv_1
xiv7 qb7 q7 vdd vss sg13g2_inv_1
xiv6 qb6 q6 vdd vss sg13g2_inv_1
xiv5 qb5 q5 vdd vss sg13g2_inv_1
xiv4 qb4 q4 vdd vss sg13g2_inv_1
xiv3 qb3 q3 vdd vss sg13g2_inv_1
xiv2 qb2 q2 vdd vss sg13g2_inv_1
xiv1 qb1 q1 vdd vss sg13g2_inv_1
xiv0 qb0 q0 vdd vss sg13g2_inv_1

* --------------------------------------------------------------------------
* Bottom-plate drivers
* --------------------------------------------------------------------------

* Inverters between vrefp and vrefn: a set bit puts the p side at vrefn and
* the n side at vrefp. The PMOS sees 0.9 V of gate drive and the NMOS 0.78 V
* at 1.08 V, so no driver passes mid-rail. Widths follow the weight until
* 1 kohm settles the bit to a quarter LSB in 2 ns. The drivers of b7..b0
* reach their rails through enable devices that are off while the input
* holds the bottom plates (trke high); each enable is as wide as the device
* it feeds. In the stack the upper NMOS sits above vrefn with its bulk on
* vss, and at ss_cold a 0.5 um pair took 10 ns to pull b5's plate down, so
* each NMOS of a pair is four times as wide as the single driver it
* replaces, and each PMOS, whose bulk is on vrefp, twice. The half and quarter units
* keep plain inverters: they do not sample the input.
xdp9p bp9 qa9 ep9p vrefp sg13_lv_pmos w=8u l=0.13u
xep9p ep9p trke vrefp vrefp sg13_lv_pmos w=8u l=0.13u
xdp9n bp9 qa9 ep9n vss sg13_lv_nmos w=8u l=0.13u
xep9n ep9n trkeb vrefn vss sg13_lv_nmos w=8u l=0.13u
xdp8p bp8 qa8 ep8p vrefp sg13_lv_pmos w=4u l=0.13u
xep8p ep8p trke vrefp vrefp sg13_lv_pmos w=4u l=0.13u
xdp8n bp8 qa8 ep8n vss sg13_lv_nmos w=4u l=0.13u
xep8n ep8n trkeb vrefn vss sg13_lv_nmos w=4u l=0.13u
xdp7p bp7 qa7 ep7p vrefp sg13_lv_pmos w=2u l=0.13u
xep7p ep7p trke vrefp vrefp sg13_lv_pmos w=2u l=0.13u
xdp7n bp7 qa7 ep7n vss sg13_lv_nmos w=2u l=0.13u
xep7n ep7n trkeb vrefn vss sg13_lv_nmos w=2u l=0.13u
xdp6p bp6 qa6 ep6p vrefp sg13_lv_pmos w=1.2u l=0.13u
xep6p ep6p trke vrefp vrefp sg13_lv_pmos w=1.2u l=0.13u
xdp6n bp6 qa6 ep6n vss sg13_lv_nmos w=1.2u l=0.13u
xep6n ep6n trkeb vrefn vss sg13_lv_nmos w=1.2u l=0.13u
xdp5p bp5 qa5 ep5p vrefp sg13_lv_pmos w=1.2u l=0.13u
xep5p ep5p trke vrefp vrefp sg13_lv_pmos w=1.2u l=0.13u
xdp5n bp5 qa5 ep5n vss sg13_lv_nmos w=1.2u l=0.13u
xep5n ep5n trkeb vrefn vss sg13_lv_nmos w=1.2u l=0.13u
xdp4p bp4 qa4 ep4p vrefp sg13_lv_pmos w=1.2u l=0.13u
xep4p ep4p trke vrefp vrefp sg13_lv_pmos w=1.2u l=0.13u
xdp4n bp4 qa4 ep4n vss sg13_lv_nmos w=1.2u l=0.13u
xep4n ep4n trkeb vrefn vss sg13_lv_nmos w=1.2u l=0.13u
xdp3p bp3 qa3 ep3p vrefp sg13_lv_pmos w=1.2u l=0.13u
xep3p ep3p trke vrefp vrefp sg13_lv_pmos w=1.2u l=0.13u
xdp3n bp3 qa3 ep3n vss sg13_lv_nmos w=1.2u l=0.13u
xep3n ep3n trkeb vrefn vss sg13_lv_nmos w=1.2u l=0.13u
xdp2p bp2 qa2 ep2p vrefp sg13_lv_pmos w=1.2u l=0.13u
xep2p ep2p trke vrefp vrefp sg13_lv_pmos w=1.2u l=0.13u
xdp2n bp2 qa2 ep2n vss sg13_lv_nmos w=1.2u l=0.13u
xep2n ep2n trkeb vrefn vss sg13_lv_nmos w=1.2u l=0.13u
xdp1p bp1 qa1 vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u
xdp1n bp1 qa1 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xdp0p bp0 qa0 vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u
xdp0n bp0 qa0 vrefn vss sg13_lv_nmos w=0.3u l=0.13u

xdn9p bn9 qb9 en9p vrefp sg13_lv_pmos w=8u l=0.13u
xen9p en9p trke vrefp vrefp sg13_lv_pmos w=8u l=0.13u
xdn9n bn9 qb9 en9n vss sg13_lv_nmos w=8u l=0.13u
xen9n en9n trkeb vrefn vss sg13_lv_nmos w=8u l=0.13u
xdn8p bn8 qb8 en8p vrefp sg13_lv_pmos w=4u l=0.13u
xen8p en8p trke vrefp vrefp sg13_lv_pmos w=4u l=0.13u
xdn8n bn8 qb8 en8n vss sg13_lv_nmos w=4u l=0.13u
xen8n en8n trkeb vrefn vss sg13_lv_nmos w=4u l=0.13u
xdn7p bn7 qb7 en7p vrefp sg13_lv_pmos w=2u l=0.13u
xen7p en7p trke vrefp vrefp sg13_lv_pmos w=2u l=0.13u
xdn7n bn7 qb7 en7n vss sg13_lv_nmos w=2u l=0.13u
xen7n en7n trkeb vrefn vss sg13_lv_nmos w=2u l=0.13u
xdn6p bn6 qb6 en6p vrefp sg13_lv_pmos w=1.2u l=0.13u
xen6p en6p trke vrefp vrefp sg13_lv_pmos w=1.2u l=0.13u
xdn6n bn6 qb6 en6n vss sg13_lv_nmos w=1.2u l=0.13u
xen6n en6n trkeb vrefn vss sg13_lv_nmos w=1.2u l=0.13u
xdn5p bn5 qb5 en5p vrefp sg13_lv_pmos w=1.2u l=0.13u
xen5p en5p trke vrefp vrefp sg13_lv_pmos w=1.2u l=0.13u
xdn5n bn5 qb5 en5n vss sg13_lv_nmos w=1.2u l=0.13u
xen5n en5n trkeb vrefn vss sg13_lv_nmos w=1.2u l=0.13u
xdn4p bn4 qb4 en4p vrefp sg13_lv_pmos w=1.2u l=0.13u
xen4p en4p trke vrefp vrefp sg13_lv_pmos w=1.2u l=0.13u
xdn4n bn4 qb4 en4n vss sg13_lv_nmos w=1.2u l=0.13u
xen4n en4n trkeb vrefn vss sg13_lv_nmos w=1.2u l=0.13u
xdn3p bn3 qb3 en3p vrefp sg13_lv_pmos w=1.2u l=0.13u
xen3p en3p trke vrefp vrefp sg13_lv_pmos w=1.2u l=0.13u
xdn3n bn3 qb3 en3n vss sg13_lv_nmos w=1.2u l=0.13u
xen3n en3n trkeb vrefn vss sg13_lv_nmos w=1.2u l=0.13u
xdn2p bn2 qb2 en2p vrefp sg13_lv_pmos w=1.2u l=0.13u
xen2p en2p trke vrefp vrefp sg13_lv_pmos w=1.2u l=0.13u
xdn2n bn2 qb2 en2n vss sg13_lv_nmos w=1.2u l=0.13u
xen2n en2n trkeb vrefn vss sg13_lv_nmos w=1.2u l=0.13u
xdn1p bn1 qb1 vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u
xdn1n bn1 qb1 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xdn0p bn0 qb0 vrefp vrefp sg13_lv_pmos w=0.6u l=0.13u
xdn0n bn0 qb0 vrefn vss sg13_lv_nmos w=0.3u l=0.13u

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

* top plates run over the whole array to the comparator
xwtp topp vss cparasitic c=8f
xwtn topn vss cparasitic c=8f
* MSB bottom plates
xwb9p bp9 vss cparasitic c=6f
xwb9n bn9 vss cparasitic c=6f
xwb8p bp8 vss cparasitic c=3f
xwb8n bn8 vss cparasitic c=3f

.ends sar_dac
