Shield under the TOP bus off VSS
================================

Twice the Metal5 shield under the TOP bus ended up on the wrong net. DRC and LVS were clean both
times, because the shield and the dummy rings are in no schematic. Only the extracted netlist
showed it.

Cause
-----

- First draw: the shield was cut in two around the via that takes TOP down to its switches,
  and only the left half was tied to VSS. The right half and both dummy rings, which join it,
  floated, with 43 fF of TOP on an unnamed net.
- Redraw: the shield was tied to nothing, and the fixed plates of the reference array, which
  are taller than its unit array, reached into it. Shield and rings then sat on the reference
  array's fixed bottom plate, and 31 fF of TOP coupled to that plate. The 56 shorted dummies of
  the extracted netlist all sat on that plate.

Fix
---

The capacitors of each array stop 1 um below the shield whatever their heights, and the shield
has its own drop to the VSS rail at the right end of the offset array. The dummies are now on
VSS and TOP sees 57 fF to VSS. Every unnamed net of the extracted netlist is a resistor body or
the node between the two halves of RC.
