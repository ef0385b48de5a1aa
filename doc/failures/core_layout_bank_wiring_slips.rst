R_F bank redraw: open units, legs on vss and via rules
======================================================

While the parallel bank was redrawn, ``make layout merged`` stopped three times:

- LVS: ``res_high_po: 11 in the layout, 6 in the schematic``, with five units' bottom ends on
  nets of their own. The table of each leg's first unit was written in the order of leg3 to
  leg0 but read by leg number, so the bars of leg2 and leg3 started east of their first
  units and missed five heads.
- LVS: leg1, leg2 and leg3 each ended up on vss. The grounded metal3 strips between the leg
  buses ran east past the points where legs 1 to 3 dropped on metal3 into their drain
  segments, and crossed those drops on the same layer.
- DRC: via2 narrower than 0.28 um (via2.1a) on the vias that tie the grounded strips, metal3
  under its least area (met3.6) on the via stacks at the drain segments, and metal3 spacing
  (met3.2) between the grounded strips and the via3 pads at the bus ends.

Fix
---

Each leg's first unit is now looked up in the unit order itself. The drops moved to
metal4, which crosses the metal3 strips and buses freely. The tie vias are 0.28 um, the
metal3 pad of each drain via stack is 0.44 by 0.6 um, and the buses sit 1.9 um apart with a
strip in the middle, which leaves 0.58 um beside each via3 pad. DRC then reads 0 and LVS
matches.
