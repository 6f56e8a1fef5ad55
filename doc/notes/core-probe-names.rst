.. ==========================================================================
.. core-probe-names.rst  Converter probes lost after the core split
.. ==========================================================================

Converter probes lost after the core split
==========================================

Once stage 1's switches moved into ``mdac1_core``, the converter bench still
measured the gate gaps at ``xadc.xst1.xfbp.gate`` and ``xadc.xst1.xsap.gate``.
Those paths no longer exist, so ngspice reported "no such vector" for
``ggap1`` and ``ggap2``, and signoff voided the whole run after 50 minutes of
simulation at tt and ff_hot. signoff renames inner nets of an extracted cell
in the netlist lines of a deck, but not in its ``.control`` block, where the
flat extraction names the boosted gate ``xfbp_gate``.

The bench now probes ``xadc.xst1.xcore.xfbp_gate`` and
``xadc.xst1.xcore.xsap_gate``, the names in the extracted core. A 20 ns run
of the converter bench read both before the whole bench was run again. The
deck therefore runs only with the core extracted; with ``--schematic`` these
two measures fail.
