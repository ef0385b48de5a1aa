# wilmatch-lna

wilmatch-lna is a wideband low-noise amplifier for 0.8 to 2.5 GHz on SKY130, for the sub-GHz
and 2.4 GHz radio of a wireless microcontroller. A cascoded NMOS common-source stage with
resistive shunt-shunt feedback sets a 50 ohm input resistance, and one series inductor between
the pad and the gate forms a pi network with the pad capacitance and the gate capacitance, so
the match holds up to the top of the band. A native NMOS follower makes a quiet local rail
from the 1.8 V supply it shares with the CPU, a source follower drives the 300 fF mixer
input, and a square-law detector lets a production tester read the gain as two DC voltages.

```
 vdd ──┬──────────────────────┬────────────────────────────────────────────┐
       │                      │                                            │
 ┌─────┴────────┐ vdd_lna ┌───┴──────┐ vcas vbb vbn vdn ibp           ┌────┴─────┐◄── en, tm_en, tm_sel
 │ lna_isolator ├────┬───►│ lna_bias ├───────► the blocks             │ lna_ctrl │◄── clk, rst_n,
 └──────────────┘    │    └──────────┘                                └──┬────┬──┘    trim_we, trim_d
                     │     t_n[3:0] to the R_F bank                      │    │
                     │     ┌─────────────────────────────────────────────┘    │     det_en, sel_a(_n), sel_b(_n)
                     ▼     ▼                                                  │
 rf_in ─┬─ L 3 nH ─ in ┌──────────┐ out ┌────────────┐                        │
        │   (Q 10)     │ lna_core ├────►│ lna_buffer ├──┬── rf_out ──► mixer  │
     350 fF            └──────────┘     └────────────┘  │              300 fF │
        │                                               │                     │
        └──────────────► a ┌──────────────┐ b ◄─────────┘                     │
                           │ lna_detector ├──► det_out (DC) ◄─────────────────┘
                           └──────────────┘
```

A tester reads the gain through the detector and trims the feedback resistor R_F to bring
the ratio |V(rf_out)/V(rf_in)| at 2.4 GHz to 14.26 dB. The code goes through a 4-bit register
in lna_ctrl to a bank of switched legs beside R_F inside lna_core, and raises R_F from 360 to
520 ohm at tt; the register resets to code 3, which gives the untrimmed 384 ohm.

## Results

Every figure below was made by the sign-off run that CI made at commit e4f8317 (`.ci/run` on
a clean clone with an empty HOME, 1649 s on 8 cores, 146.4 CPU-minutes), which runs
`signoff run` on every configuration. All five analog blocks are drawn and simulated
extracted together (Magic, capacitance only; the fingers of the core, isolator and buffer
joined by `make merged`, the bias and detector finger by finger), and the test-mode decode and
trim register are the routed netlist from the OpenROAD flow, with the kit's cells extracted
from the kit's own layouts. signoff prints every row as met extracted. The worst column is taken over the five locked corners: tt, ss_hot (ss, 1.62 V,
85 C), ss_cold (ss, 1.62 V, -40 C), ff_cold (ff, 1.98 V, -40 C) and ff_hot (ff, 1.62 V, 85 C,
low resistors); test mode also over ten mismatch samples at each. Every bench that starts
from a DC solve holds rst_n low, so these rows are at the reset code 3, and every row but the
power-down rows holds en high.

| row | limit | tt | worst (corner) |
|---|---|---|---|
| gain, lowest from 0.8 to 2.5 GHz | at least 10 dB | 15.4 dB | 13.0 dB (ff_hot) |
| S11, highest from 0.8 to 2.5 GHz | at most -8 dB | -17.4 dB | -12.2 dB (ss_hot) |
| noise figure at 2.4 GHz | at most 4.5 dB | 3.12 dB | 4.08 dB (ss_hot) |
| supply rejection, 10 to 100 MHz | at least 20 dB | 27.7 dB | 25.2 dB (ff_hot) |
| input P1dB at 2.4 GHz | at least -20 dBm | -15.4 dBm | tt only |
| test-mode gain error at 2.4 GHz | within 1.5 dB | +0.05 to +0.23 dB | -0.12 dB (ss_cold), +0.29 dB (ff_cold) |
| power at 1.8 V, 27 C | at most 30 mW | 22.9 mW | tt only |
| whole circuit in transient, gain at 2.4 GHz | at least 10 dB | 15.4 dB | 13.1 dB (ff_hot) |
| gain after a supply ramp of 10 us or 1 ms | at least 10 dB | 15.4 dB | 13.1 dB (ff_hot) |
| phase margin of the feedback loop | at least 45 deg | 136 deg | 114 deg (ff_cold) |
| model gain at 2.4 GHz less the transistors' | within 0.5 dB | +0.27 dB | +0.34 dB (ff_hot) |
| Icarus bench of the decode and register: failures, unknown outputs after reset | 0, 0 | 0 in 676 checks, 0 | |
| OpenROAD flow of lna_ctrl, clk at 50 MHz: violations, setup and hold slack (5% derate) | 0, at least 0 ns | 0, 3.91 ns, 0.15 ns | over slow and fast |
| S11, stretch | at most -10 dB | -17.4 dB | -12.2 dB (ss_hot) |
| noise figure, stretch | at most 3.5 dB | 3.12 dB | 4.08 dB (ss_hot), missed |

Power-down, with the project's own rows:

| row | limit | tt | worst (corner) |
|---|---|---|---|
| supply current 1 ms after en falls | at most 10 uA; 1 uA at tt | 0.17 uA | 0.84 uA (ss_hot) |
| supply current with en low, settled (printed) | | 0.005 uA | 0.40 uA (ss_hot) |
| gain 10 us after en rises, less the settled gain | within 0.5 dB | -0.005 dB | -0.03 dB (ss_hot) |
| sel_a, sel_b and det_en with en low and tm_en, tm_sel high | at most 0.1 V | 5 nV | 65 nV (ff_hot) |

The gain trim on R_F, with the project's own rows:

| row | limit | tt | worst (corner) |
|---|---|---|---|
| trimmed ratio less the 14.26 dB target | within 0.5 dB | -0.02 dB (code 2) | +0.25 dB (ss_cold, code 0), -0.25 dB (ff_hot, code 15) |
| the same, ten mismatch samples at ff_cold | within 0.5 dB | | -0.25 to +0.11 dB |
| the same, ten mismatch samples at ss_cold | within 0.5 dB | | +0.14 to +0.30 dB |
| S11 over the band at the trimmed code | at most -8 dB | -17.2 dB | -12.4 dB (ss_hot) |
| noise figure at 2.4 GHz at the trimmed code | at most 4.5 dB | 3.15 dB | 4.18 dB (ss_hot) |
| S11 at code 0 and at code 15 | at most -8 dB | | -12.4 dB and -9.9 dB (ss_hot) |
| phase margin at code 0 and at code 15 | at least 45 deg | | 103 deg (ff_cold) and 122 deg (ss_hot) |
| R_F bank: every step rises, at 1 MHz and at 2.4 GHz | 1 | 1 | 1 at every corner |
| largest step error of R_F at 1 MHz; at 2.4 GHz | at most 0.5 LSB | 0.40; 0.43 LSB | 0.42 LSB (tt, ten samples); 0.44 LSB (ss_hot) |

R_F is a 520 ohm base in parallel with four legs of 1, 2, 4 and 8 units of 16.8 kohm, each
leg closed by its bit of t_n through a low-V_T switch. The code runs from 360 ohm (code 0) to
520 ohm (code 15) at tt in steps of 7.5 to 14.9 ohm, and the register resets to code 3, which
gives the 384 ohm of the design before the trim, so an untrimmed part behaves as that design
did and every binding row, judged at the reset code, keeps its margin. Most of the range lies
above the reset code, because ff_hot, with low resistors, reads about 2 dB under the slow
corners. The target T is 14.26 dB, midway between the highest ratio at code 0 (ss_cold, 14.51
dB) and the lowest at code 15 (ff_hot, 14.01 dB): the trim narrows the tester's ratio over the
five corners from 12.56 to 14.72 dB to 14.01 to 14.51 dB, and the specification's gain at
2.4 GHz from 13.09 to 16.10 dB to 14.19 to 15.97 dB. The trim subtracts a mean reading error
of +0.066 dB, the mean test-mode error of fifty parts; every part's error lies within 0.23
dB of that mean, where the plan asks for 0.4 dB (testmode row of the same run, -0.12 to
+0.29 dB). The code is volatile, so the system writes the stored code after every power-up;
a power-down with en low keeps it. The bias trim that came first moved the ratio by
at most 0.17 dB (design failure note 'Bias trim replaced by a trim of R_F').

The drawn blocks also pass their own configurations in the same run (`signoff/lna_core.toml`,
`lna_isolator.toml`, `lna_bias.toml`, `lna_buffer.toml` and `lna_detector.toml`, each `SIGNOFF
PASS`): DRC and LVS clean, core gain from gate to out at 2.4 GHz 14.4 dB at ff_hot against 14
dB, isolator rejection at 100 MHz 14.8 dB at ff_hot against 13 dB, ibp 71 to 137 uA against 50
to 150 uA, the bias block's own power-down rows (ibp and its supply current under 0.1 uA with
pd high, and ibp back over 50 uA 2 us after pd falls), the buffer's gain into 300 fF at 2.5
GHz 0.792 at ff_hot against 0.78, and the detector's square law within 0.21 dB against 0.5 dB.
Every planted fault is caught: the isolator's native at L 0.5 um and its missing native marker
(`lna_isolator.toml`); the start-up pull-up gated by pd_n instead of pd, which still wakes but
draws current in power-down (`lna_bias.toml`); rf_out's strap drawn as a long detour, which
LVS cannot see and the buffer's row catches (`lna_buffer.toml`); R_F's base at half its length
(noise figure 4.79 dB at ss_hot), sel_a left ungated by tm_en, det_en left ungated by en, the
register's reset code written as 1100, the gates of the bank's bit-2 and bit-3 switches
swapped, and the start-up pull-up tied off, which leaves the amplifier without bias after a
power-down (the wake row reads the gain 40 to 44 dB low; `wilmatch_lna.toml`). The crossings
of the ranges beyond the locked corners, the mixed process corners included, are in
`doc/crossings.rst` (`make crossings` at commit 7f6a2ed, after power-down, every block
extracted, with the op bench run again at commit db9666e for the DC level of rf_out).

Only a `SIGNOFF PASS` from `signoff` is a sign-off. The main configuration ends `SIGNOFF
OPEN`, because one row stays unmet: the detector's reading of a 15 mV tone at rf_in stays
under the plan's 5 mV floor (0.74 to 1.42 mV, halved with the detector's RL for its offset
range), recorded out of reach after three attempts. `signoff/pending` lists it with three rows
that miss at crossings outside the locked corners, and one on the plan's table of ports.

`doc/datasheet.rst` gives the pins, the operating conditions, min, typ and max of every row,
the trim and the model's curves. `doc/production_test.rst` is the tester's procedure with its
limits and the trim step, and `doc/model.rst` describes the model and its agreement with the
transistors.

| layout | |
|---|---|
| lna_core | ![lna_core](doc/layout_lna_core.png) |
| lna_isolator | ![lna_isolator](doc/layout_lna_isolator.png) |
| lna_bias | ![lna_bias](doc/layout_lna_bias.png) |

## Blocks

| cell | ports | what it is |
|---|---|---|
| lna_top | rf_in, rf_out, det_out, en, tm_en, tm_sel, clk, rst_n, trim_we, trim_d0 to trim_d3, vdd, vss | pad model (350 fF), series inductor model (3.0 nH, Q of 10 at 2.4 GHz) and the six cells below; `lna_amp` under it keeps out and fb apart for the stability bench |
| lna_core | in, out, fb, vcas, ibp, vdd_lna, vss, t_n0 to t_n3 | drawn: 9 pF DC block, low-V_T M1 of 600 um, cascode M2 of 300 um, R_L 120 ohm, a 3 mA PMOS source mirrored from ibp, and R_F as a 520 ohm base in parallel with four legs of 1, 2, 4 and 8 units of 16.8 kohm, each closed by its t_n through a low-V_T switch: 360 to 520 ohm, 384 ohm at the reset code |
| lna_isolator | vdd, vdd_lna, vss, pd | drawn: native follower (2 mm, L 0.6 um) with its gate filtered by 110 kohm and 11 pF, 20 pF on vdd_lna; pd high opens the resistor at vdd (M2) and pulls the gate to vss (M3) |
| lna_bias | vdd, vss, vcas, vbb, vbn, vdn, ibp, pd, pd_n | drawn: constant-gm reference with start-up; cascode and buffer gate biases from replicas, mirror gates for the sinks, and the 100 uA ibp sink; in power-down pg is pulled to vdd, ng and the start-up node to vss, and the start-up's pull-up is off |
| lna_buffer | in, out, vbb, vbn, vdd_lna, vss | drawn: AC-coupled source follower (1.9 pF, 280 um, 3.4 mA) with its body on its source in an isolated p-well over deep n-well |
| lna_detector | a, b, det_out, det_en, sel_a, sel_a_n, sel_b, sel_b_n, vdn, vdd, vss | drawn: a 16 fF coupling capacitor on each tap in two identical tap cells, low-V_T tap switches, a squarer and its matched dummy (W 2 um, L 0.25 um) with end dummies, mirrors that subtract the two currents into 41 kohm and 16 fF, and a PMOS follower to det_out |
| lna_ctrl | en, tm_en, tm_sel, clk, rst_n, trim_we, trim_d0 to trim_d3, det_en, sel_a, sel_a_n, sel_b, sel_b_n, t0 to t3, t_n0 to t_n3, pd, pd_n, vdd, vss | power-down, test-mode decode and the trim register in `rtl/lna_ctrl.sv`, placed and routed on sky130_fd_sc_hd by the OpenROAD flow: pd is en inverted and pd_n is en; with en or tm_en low both switches are open and the detector is off; the register loads trim_d on a rising clk while trim_we is high, and rst_n low sets code 3 at once; t is the code and t_n, its complement, drives the bank's switches |

Leaf cells are xschem schematics in `xschem/`, with the reason for each size written beside
the device. `spice/` holds the levels above them. The drawn blocks are Magic Tcl scripts in
`layout/`, one a block, and `layout/merge_fingers.py` joins the fingers of an extracted array
for the transient benches. Benches are plain ngspice decks in `benches/`, one a bench. The
package `measure/` reads what they write (`spicedata.py`), computes the figures that need more
than a `meas` line (`metrics.py`) and holds the post scripts (`post.py`). `model/lna.py` is the model of
the whole amplifier; the command bench `model` (`model/bench.py`) runs the block decks in
`benches/model` at each corner, takes the model's parameters from them (`model/extract.py`)
and sets the model's gain beside the transistors', with the tester's ratio at every code of
the trim from R_F(code). `model/sweeps.py` draws the long sweeps. The command bench `trim`
(`measure/trim.py`) runs the tester's search on the whole circuit with the decks in
`benches/trim`, and `trim_ends` writes the two end codes and reads the match and the loop's
margin there. The deck `trim_dac` steps the R_F bank through its sixteen codes.
`flow/spice.py` also writes the decode with its register held in reset (flip-flops as the
kit's tie cells at their reset outputs), which the testmode, p1db, function and wake decks
simulate because rst_n stays low through them and the switching register cost four fifths
of each step.
`doc/` has the datasheet, the production test, the model, the design review, the hand check,
the crossings and a note for each design failure met so far. The plots `doc/model_*.png` are
written by `make sweeps`, and the layout pictures `doc/layout_*.png` by `make pictures`
(`layout/picture.py`), each committed as it was made.

The test-mode decode and the trim register are RTL in `rtl/`, with their self-checking Icarus
bench in `tb/`. `flow/`
holds the stock OpenROAD flow's `config.mk` and SDC, the script that runs it into
`build/flow`, the report that the `flow` bench prints, and `spice.py`, which turns the
routed netlist into `build/spice/lna_ctrl.spice` of kit cells for the whole-circuit benches.

## CI

`.ci/run` builds everything from source, runs pytest and the Icarus bench, then `signoff run`
on every configuration, and prints its wall time and the CPU time of everything it ran. The
run at commit e4f8317 took 1649 s on 8 cores and 146.4 CPU-minutes, within the 150 CPU-minutes
that a 2-core machine can spend in CI's 120 minutes. Where the benches' time goes, from the
file times of their run folders in that run (each run is one ngspice thread, so its time
under the 8-way load is close to its CPU time):

| bench | runs | minutes in all | slowest run | time-out |
|---|---|---|---|---|
| trim (five corners, ten samples at ff_cold and ten at ss_cold) | 25 | 45.6 | 143 s | 15 min |
| testmode | 50 | 31.7 | 45 s | 30 min |
| detector | 25 | 20.2 | 56 s | 30 min |
| model | 5 | 6.6 | 87 s | 8 min |
| startup | 5 | 5.6 | 76 s | 8 min |
| wake | 5 | 4.6 | 60 s | 8 min |
| p1db | 1 | 3.7 | 224 s | 30 min |
| op | 15 | 2.4 | 11 s | 30 min |
| function | 5 | 2.1 | 29 s | 30 min |
| power_down | 5 | 1.6 | 24 s | 30 min |
| trim_ends | 2 | 1.4 | 47 s | 10 min |
| every other bench | 57 | 3.2 | 19 s | 30 min |

The rest is the build (the OpenROAD flow, about 3 minutes), the drawn blocks' DRC, LVS and
extraction, pytest and the planted faults. The detector is simulated finger by finger, which
makes it the slowest block in the testmode and detector benches; joining its fingers as the
other arrays are would share one mismatch draw between a mirror's two fingers, and that
failed two mismatch rows (design failure note 'Detector's fingers joined for speed fail two
mismatch rows'). The power-down benches came with savings elsewhere: the function and wake
decks simulate the held decode, the startup and wake decks pace their windows with a sine
instead of breakpoints, and the model's detector deck reads shorter runs. The first whole run
with power-down, at commit 1a7f8e0, took 150.4 CPU-minutes before the last of these.

## Using it

```
make            # netlists in build/xschem, layouts in build/layout, merged extractions in build/merged,
                # the decode through the flow (build/flow) and its netlists (build/spice/lna_ctrl.spice,
                # and lna_ctrl_held.spice with the register held in reset)
make logic      # the Icarus bench of rtl/lna_ctrl.sv
make flow       # only the flow, about 140 s, run serially even under make -j; make ctrl also writes the netlists
make sim        # the main benches at tt, then their rows
make crossings  # the shortest bench of each block at the crossings of the ranges (outside CI)
make sweeps     # the model at every corner, 0.1 to 6 GHz: doc/model_*.png and build/sweeps/*.s2p (outside CI)
make pictures   # doc/layout_*.png from the drawn blocks, with $PYTHON_EXE's klayout module (outside CI)
make test       # pytest, the Icarus bench, then signoff run on every configuration (what CI runs)
```

A single bench at a single corner, while designing:

```
signoff sim signoff/wilmatch_lna.toml noise --corner ss_hot
```

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges
every row of `signoff/wilmatch_lna.toml` at every corner. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. It also needs ngspice 45, xschem, Magic, Icarus Verilog,
Yosys with read_slang built in, OpenROAD, KLayout, OpenROAD-flow-scripts under `FLOW_HOME`
(default `/opt/orfs/flow`), the SKY130 kit under `PDK_ROOT` (sky130A with sky130_fd_pr and
sky130_fd_sc_hd), GNU make, and Python 3.10 or later
with numpy, scipy, scikit-rf, matplotlib and pytest (`pip install -e ".[test]"`).
`.ci/run` installs what it can and fails if a tool is missing.

xschem writes a schematic as a `.subckt` only with `--tcl 'set top_is_subckt 1'`. With HOME
lacking a `.xschem` folder it may exit 1 with no netlist, so the Makefile and CI make one.
