# wilmatch-lna

wilmatch-lna is a wideband low-noise amplifier for 0.8 to 2.5 GHz on SKY130, for the sub-GHz
and 2.4 GHz radio of a wireless microcontroller. A cascoded NMOS common-source stage with
resistive shunt-shunt feedback sets a 50 ohm input resistance, and one series inductor between
the pad and the gate forms a pi network with the pad capacitance and the gate capacitance, so
the match holds up to the top of the band. A native NMOS follower makes a quiet local rail
from the 1.8 V supply it shares with the CPU, a source follower drives the 300 fF mixer
input, and a square-law detector lets a production tester read the gain as two DC voltages.

```
 vdd ──┬──────────────────────┬─────────────────────────────┬──────────────┐
       │                      │                             │              │
 ┌─────┴────────┐ vdd_lna ┌───┴──────┐ vcas vbb vbn vdn ibp │         ┌────┴─────┐
 │ lna_isolator ├────┬───►│ lna_bias ├─────────────────►  blocks     │ lna_ctrl │◄── tm_en, tm_sel
 └──────────────┘    │    └──────────┘                              └────┬─────┘
                     │                                                   │ det_en, sel_a(_n), sel_b(_n)
 rf_in ─┬─ L 3 nH ─ in ┌──────────┐ out ┌────────────┐                   │
        │   (Q 10)     │ lna_core ├────►│ lna_buffer ├──┬── rf_out ──► mixer (300 fF)
     350 fF            └──────────┘     └────────────┘  │                │
        │                                               │                │
        └──────────────► a ┌──────────────┐ b ◄─────────┘                │
                           │ lna_detector ├──► det_out (DC) ◄────────────┘
                           └──────────────┘
```

## Results at typical

Every figure below was made by `signoff run signoff/wilmatch_lna.toml` on this revision, from
the schematic netlists with estimated wire loads (none is extracted yet). The worst column is
taken over the four corners: tt, ss_hot (ss, 1.62 V, 85 C), ss_cold (ss, 1.62 V, -40 C) and
ff_cold (ff, 1.98 V, -40 C); test mode also over ten mismatch samples at each.

| row | limit | tt | worst (corner) |
|---|---|---|---|
| gain, lowest from 0.8 to 2.5 GHz | at least 10 dB | 14.4 dB | 13.3 dB (ff_cold) |
| S11, highest from 0.8 to 2.5 GHz | at most -8 dB | -14.8 dB | -10.5 dB (ss_hot) |
| noise figure at 2.4 GHz | at most 4.5 dB | 3.25 dB | 4.10 dB (ss_hot) |
| supply rejection, 10 to 100 MHz | at least 20 dB | 26.5 dB | 25.6 dB (ss_hot) |
| input P1dB at 2.4 GHz | at least -20 dBm | -14.7 dBm | tt only |
| test-mode gain error at 2.4 GHz | within 1.5 dB | -0.19 to -0.09 dB | -0.46 dB (ss_cold) |
| power at 1.8 V, 27 C | at most 30 mW | 23.0 mW | tt only |
| whole circuit in transient, gain at 2.4 GHz | at least 10 dB | 14.4 dB | 13.3 dB (ff_cold) |
| gain after a supply ramp of 10 us or 1 ms | at least 10 dB | 14.4 dB | 13.3 dB (ff_cold) |
| phase margin of the feedback loop | at least 45 deg | 134 deg | 126 deg (ss_hot) |
| S11, stretch | at most -10 dB | -14.8 dB | -10.5 dB (ss_hot) |
| noise figure, stretch | at most 3.5 dB | 3.25 dB | 4.10 dB (ss_hot), missed |

Only a `SIGNOFF PASS` from `signoff` is a sign-off. Every figure above comes from the
schematic netlists, with estimated wire loads. The drawn blocks, the model and the test-mode
logic are not built yet, and `signoff/pending` lists them with every other open item.

## Blocks

| cell | ports | what it is |
|---|---|---|
| lna_top | rf_in, rf_out, det_out, tm_en, tm_sel, vdd, vss | pad model (350 fF), series inductor model (3.0 nH, Q of 10 at 2.4 GHz) and the six cells below; `lna_amp` under it keeps out and fb apart for the stability bench |
| lna_core | in, out, fb, vcas, ibp, vdd_lna, vss | 9 pF DC block, M1 and cascode M2 of 600 um, R_F 384 ohm, R_L 100 ohm, a 3 mA PMOS source mirrored from ibp |
| lna_isolator | vdd, vdd_lna, vss | native follower (2 mm, L 0.6 um) with its gate filtered by 220 kohm and 11 pF, 20 pF on vdd_lna |
| lna_bias | vdd, vss, vcas, vbb, vbn, vdn, ibp | constant-gm reference with start-up; cascode and buffer gate biases from replicas, mirror gates for the sinks, the 100 uA ibp sink |
| lna_buffer | in, out, vbb, vbn, vdd_lna, vss | AC-coupled source follower (280 um, 3.4 mA) with its body on its source in an isolated p-well |
| lna_detector | a, b, det_out, det_en, sel_a, sel_a_n, sel_b, sel_b_n, vdn, vdd, vss | matched coupling capacitor on each tap, mux, squarer with a matched dummy, PMOS follower to det_out |
| lna_ctrl | tm_en, tm_sel, det_en, sel_a, sel_a_n, sel_b, sel_b_n, vdd, vss | test-mode decode from sky130_fd_sc_hd cells: with tm_en low both switches are open and the detector is off |

Leaf cells are xschem schematics in `xschem/`, with the reason for each size written beside
the device. `spice/` holds the levels above them. Benches are plain ngspice decks in
`benches/`, one a bench, and the measurement helpers that read their data are in `model/`.
`doc/` has the design review, the hand check and a note for each design failure met so far.

## Using it

```
make            # netlists from the schematics, in build/xschem
make sim        # the main benches at tt, then their rows
make test       # pytest, then signoff run on every configuration (what CI runs)
```

A single bench at a single corner, while designing:

```
signoff sim signoff/wilmatch_lna.toml noise --corner ss_hot
```

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges
every row of `signoff/wilmatch_lna.toml` at every corner. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. It also needs ngspice 45, xschem, the SKY130 kit under
`PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd), GNU make, and Python 3.10 or later
with numpy, scipy, scikit-rf, matplotlib and pytest (`pip install -e ".[test]"`).
`.ci/run` installs what it can and fails if a tool is missing.

xschem writes a schematic as a `.subckt` only with `--tcl 'set top_is_subckt 1'`. With HOME
lacking a `.xschem` folder it may exit 1 with no netlist, so the Makefile and CI make one.
