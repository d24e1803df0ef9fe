Floating shield under the TOP bus
=================================

In the extracted netlist of cdc_int1, 43 fF of the TOP bus went to an unnamed net. DRC and LVS
were clean, because the shield and the dummy rings are in no schematic.

Cause
-----

The Metal5 shield under the TOP bus was cut in two around the via that takes TOP down to its
switches, and only the left half was tied to VSS. The right half and both dummy rings, which
join it, floated.

Fix
---

The shield keeps a window around the TOP via and stays in one piece around it, so the rings and
the whole shield are on VSS. TOP now sees 88 fF to VSS and no floating net. Every unnamed net of
the extracted netlist is now a resistor body or a node between resistor segments.
