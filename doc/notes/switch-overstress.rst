.. ==========================================================================
.. switch-overstress.rst  Bootstrapped switch exceeded vdd with rail inputs
.. ==========================================================================

Bootstrapped switch exceeded vdd with rail inputs
=================================================

With the input at vdd, the cascode of the gate discharge path held its
source one threshold below vdd while its drain sat at the boosted gate. It
took 1.5 V drain to source for the whole on phase at ss_cold and 1.58 V at
turn-off at ff_hot. At turn-on the top plate charged the gate while neither
Xbot nor Xin held the bottom plate, so the bottom plate, pg and mid fell to
-0.25 V, and the clocked devices on those nodes saw 1.56 V across their
oxide at ff_hot.

A protection device gated by the top plate now sits between the gate and the
cascode, so the cascode's drain stays one threshold below the boosted gate.
Two PMOS devices in series, the second diode-connected, precharge the gate
from vdd, Xtop is half as wide, pg falls over 0.5 to 0.8 ns and Xin is twice
as wide, so the bottom plate stays within 80 mV of vss at turn-on. The boost capacitor grew to 19 x 19 um to keep Ron flat over
the extra gate load. Seen in the ``switch`` bench at ff_hot.

The bench prints the figures below for the switch that takes 0 V and then
vdd. Oxide is gate to source or drain, well is a PMOS source or drain to its
n-well, and substrate is an NMOS diffusion or an n-well to the grounded
substrate.

.. list-table::
   :header-rows: 1

   * - Figure (V)
     - tt
     - ss_cold
     - ff_hot
   * - vdd
     - 1.20
     - 1.08
     - 1.32
   * - ``max_oxide_v``
     - 1.27
     - 1.16
     - 1.37
   * - ``max_vds_v``
     - 1.24
     - 1.12
     - 1.36
   * - ``max_well_v``
     - 1.24
     - 1.12
     - 1.36
   * - ``clock_peak_v``
     - 1.25
     - 1.13
     - 1.35
   * - ``substrate_v``
     - 2.23
     - 2.02
     - 2.40

The oxide, drain-source and well pairs still exceed vdd by up to 82 mV, for
no more than 0.56 ns at a clock or input edge, and by more than 10 mV at no
other time. The clock line itself rises above vdd by 34 to 49 mV at those
edges. The boosted gate is the drain of Xprot, an n+ diffusion in the
substrate, and the top plate holds the n-well of the PMOS devices, so both
reach 2.40 V to the substrate at ff_hot. No bootstrapped switch on a plain
p-substrate avoids this, and only an isolated p-well (the PDK's isolbox)
would remove the NMOS part. ``gate_bulk_v`` is the boosted gate over the
main switch's bulk while its channel is inverted, where the oxide carries
the gate-to-channel voltage instead.

For reference, the SG13G2 Process Specification (Rev. 1.2, sections 2.1 and
2.2) rates the thin-oxide NMOS and PMOS at VGS of at most 1.65 V at 125 °C,
gives a drain-source breakdown of at least 2.0 V (NMOS) and 2.2 V (PMOS) at
L = 0.13 um, and a source or drain junction breakdown of 12 V.
