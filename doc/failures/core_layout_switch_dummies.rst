Switch row dummies not matched by LVS
=====================================

The switch row of the R_F bank has a dummy finger at each end with its gate on vss. The
west dummy shares its inner stripe with MS0's drain (leg0) and has its outer stripe joined to
leg0; the east dummy shares its inner stripe with MS3's source (gate) and has its outer
stripe joined to gate. ``signoff extract signoff/lna_core.toml lna_core`` printed::

    FAIL  lna_core: the layout does not match the schematic: nfet_01v8_lvt: 7 in the layout,
    5 in the schematic (parallel ones as one); in the layout, port vss also has
    2 nfet_01v8_lvt body, 2 nfet_01v8_lvt gate; ...

Cause
-----

LVS drops a dummy only when all its pins are on one net (``core_layout_pmos_dummies``).
The dummies of M1 and of the PMOS row can be tied wholly to vss or vdd_lna, since their
neighbouring stripes are on those nets. Here the neighbouring stripes are leg0 and gate, and
the body is vss, so no tie puts every pin on one net. The bank's two dummy units have both
heads and the body on vss and are dropped.

Fix
---

The two dummies are in ``xschem/lna_core.sch`` as MSD0 (leg0, vss, leg0, vss) and MSD1
(gate, vss, gate, vss), with their reason beside them; no size in the schematic changed.
They are off and carry no current: they add only their junction and overlap capacitance,
which the extracted netlist has anyway. LVS then matches.
