Comparator decisions followed the previous bit
==============================================

Cause
-----

The first comparator drove the SR latch straight from the StrongARM output nodes. A NAND input
whose series partner is on carries the channel charge of its own device, and one that is off does
not, so the node on the side that had set Q last saw more capacitance. That node fell more slowly
and the latch kept its old state. With a 5 mV input the comparator repeated the previous bit in
three of four decisions at typical.

Fix
---

Each StrongARM output now drives a small inverter of its own, and a second inverter drives the NAND
latch. The load on both outputs no longer depends on the stored bit. The first inverter has the
wider NMOS, which puts its trip point below mid-rail to keep the common-mode dip at the start of a
decision away from the latch. The testbench orders its inputs so that every 5 mV decision must move the
latch, after a decision of the same sign and after a full-swing input of the opposite sign.
