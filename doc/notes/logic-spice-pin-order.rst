Pin order of the gate netlist in SPICE
======================================

``write_spice`` connects the pins of a cell in the order of the cell module that Yosys
holds. With the Liberty read as the cell library, an inverter came out as ``A Y`` while the
kit's subcircuit is ``Y A VDD VSS``, and no instance had supply pins.

``scripts/synth_logic.tcl`` therefore declares every kit cell as a stub in the pin order of
``sg13g2_stdcell.spice`` without the supplies, appends ``VDD VSS`` to every instance, and
writes the subcircuit ports in the order of the RTL. The gate-level Verilog passes the same
testbench as the RTL.
