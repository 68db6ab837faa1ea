# hortherm

hortherm is an on-die temperature sensor hard macro for a SKY130 microcontroller. A five-stage
differential ring oscillator, its swing held by replica bias and its tail current drawn from a
beta-multiplier reference, runs near 10 MHz and speeds up with temperature; a counter counts its
cycles over 2^k periods of a 1 MHz reference. A 7-bit tail-current DAC trims the ring once, at 27 C,
to 10.000 MHz; the microcontroller reads temperature from the count through the nominal curve
(`model/nominal_curve.csv`). The firmware that throttles the core clock reads `fault` as hot.

```
 VDD (1.62-1.98 V, shared with switching logic) ──────────────────────────────────────────────
   │               │                │                 │                  │
┌──┴──────┐ nbias ┌┴────────┐ vbn  ┌┴──────────────┐ ┌─┴──────┐ clk_ring ┌┴───────────┐
│ ht_iref ├──────►│ ht_tdac ├─────►│ ht_ring       ├►│ ht_d2s ├─────────►│ ht_counter ├─► count[19:0]
│ β-mult. │       │ 7-bit   │ vbnc │ 5 stages +    │ │ diff → │          │ window 2^k │   busy done fault
│ start-up│       └──▲──────┘      │ replica stage │ │ CMOS   │          │ sync, count│
│ swing   │ vswref   trim[6:0]     └──▲─────┬──────┘ └────────┘          └─▲───▲───▲──┘
│ divider ├───(−)──►┌──────────┐ vbp  │     │ vrep          clk_ref  k[3:0] start, rst_n, auto_pd
└─────────┘         │ ht_rbamp ├──────┘◄(+)─┘
                    └──────────┘
```

| block | file | what it is |
|---|---|---|
| ht_iref | `cells/ht_iref.spice` | cascoded beta multiplier on res_high_po (mirror and setting pair as separate units), start-up injector and a lead capacitor; lvt swing diode and divider (vswref) |
| ht_tdac | `cells/ht_tdac.spice` | 7-bit binary-weighted PMOS DAC, I = I_u·(B + code), into a low-voltage cascode diode of four tail unit stacks (vbn, vbnc) |
| ht_rbamp | `cells/ht_rbamp.spice` | two-stage amplifier: NMOS pair with lvt mirror, lvt common source driving vbp directly; Miller compensation |
| ht_ring | `cells/ht_ring.spice`, `layout/ht_ring.tcl` | five current-starved differential stages with lvt triode loads and PMOS accumulation node capacitors to VDD, and the replica stage; drawn in Magic |
| ht_d2s | `cells/ht_d2s.spice` | differential-to-CMOS converter on stage 5 |
| ht_counter | `rtl/ht_counter.sv` | window of 2^k clk_ref cycles, edges synchronised into the ring domain, ripple count behind a clock gate, time-out and count floor raise `fault`; with `auto_pd` high it powers the analog core (its enable `en`) only from start to done, after a wake of 10 reference cycles |
| hortherm | `cells/hortherm.spice` | top wiring (`ht_core` is its analog part); included by the benches |
| trim | `trim/trim.tcl`, `trim/tester.tcl` | production trim search: seven-bit SAR then the nearer neighbour, through a readout procedure; its binding to the tester (the code burnt only on success) |
| model | `model/ht_ring_model.sv` | real-number model of the ring: f = I_tail / (C·Vsw) against temperature, supply and code, driving clk_ring; parameters from the model bench (`model/params_*.txt`) |
| flow | `flow/run.sh` | the counter through the kit's stock OpenROAD flow (sky130hd), routed, timed at the slow and fast corners with a 5 % derate |

## Results

Figures of `.ci/run` (`make test`: the trim, loop and slice tests, then `signoff run` on
`signoff/bias_crossings.toml`, `signoff/hortherm.toml` and `signoff/ht_ring.toml`) on a clean clone of
commit 13961f2 with an empty HOME, 2026-12-25, 8 cores (22.7 minutes, 147.3 CPU-minutes, doc/cpu.md):
bias_crossings SIGNOFF PASS, hortherm SIGNOFF OPEN, ht_ring SIGNOFF PASS, every fault caught.
Source: **extracted** is ht_ring from its drawn layout (capacitance only) with the other blocks'
schematics, **model** the real-number model against the extracted ring, **logic** Icarus on the RTL
and the gate netlist, **flow** the kit's OpenROAD flow. Unmet rows stand in `signoff/pending` with
their reasons. Corners: tt 1.8 V 27 C; ss 1.62 V −40 C, res and cap high; ff 1.98 V 125 C, res and
cap low. The datasheet is `doc/datasheet.md`.

The trim, tempsweep, curve and model benches read the ring's frequency with ngspice's time step held
at 5 ns, twenty points a cycle. At that step the ring reads slow: 10.0090 MHz against 10.0484 MHz at a
0.5 ns step (0.39 %), and 10.0496 MHz at 0.25 ns (the trim search's read at tt, 27 C, code 61,
extracted ring, of the CI run above, run again with only the step changed), and the error
varies with temperature. The nominal curve and the model's parameters are made from reads at the same
step, so the model's agreement with the ring and the typical corner's temperature errors compare
reads at that step with each other and leave out the step's own bend of the curve.

| row (specification) | limit | tt | ss | ff | worst (where) | source | met |
|---|---|---|---|---|---|---|---|
| (1) temperature error 0..100 C after trim | ±5 C | 0.42 | 3.74 | 2.49 | 3.74 (ss) | extracted | yes |
| (1) the same, 10 mismatch samples at tt | ±5 C | 0.29..3.17 | | | 3.17 (tt sample 4) | extracted | yes |
| (2) temperature error −40..125 C after trim | ±8 C | 0.72 | 11.72 | 10.42 | 11.72 (ss, −40 C) | extracted | no (ss, ff) |
| (3) trim residual | 0.5 % | 0.084 | 0.093 | 0.084 | 0.093 (ss) | extracted | yes |
| (3) the same, 10 mismatch samples a corner | 0.5 % | ≤ 0.191 | ≤ 0.170 | ≤ 0.232 | 0.232 (ff sample 7) | extracted | yes |
| (4) static supply 1.62..1.98 V | 3 C | 0.13 | 0.49 | 1.61 | 1.61 (ff) | extracted | yes |
| (5) 100 mVpp 50 MHz ripple: the trimmed code and the codes either side of the corner's lock | 1 C | 0.45 (code 61, 5:1) | 0.56 (code 95, 6:1) | 0.64 (code 23, 4:1) | 0.64 (ff) | extracted | yes |
| clk_ring edges against ring cycles under ripple (second review, case 1) | 2 | 0 | 0 | 0 | 0 | extracted | yes |
| (6) settling after a 1 us power-up ramp | 5 us | | 3.75 | | 3.75 (ss) | extracted | yes |
| (7) active power over a k = 0 conversion, counter on transistors | 150 uW | 83.3 | | | 83.3 (tt) | extracted | yes |
| (a) stretch: error 0..100 C | ±3 C | 0.42 | 3.74 | 2.49 | 3.74 (ss) | extracted | no |
| (b) stretch: supply | 1 C | 0.13 | 0.49 | 1.61 | 1.61 (ff) | extracted | no |
| model frequency against the ring, worst of −40, 0, 27, 85, 125 C (27 C is the fit's anchor), against ring reads at the benches' 5 ns step | 1 % | 0.10 | 0.16 | 0.14 | 0.16 (ss) | model | yes |
| whole circuit from power-up, counter co-simulated: count against clk_ring's edges (k = 2) | 1 count | 0 (41) | 0 (31) | 0 (65) | 0 | extracted | yes |
| replica loop phase margin, cut at vbp by double injection, worst of codes 0/64/127 and the trimmed code | ≥ 45 deg | 72.3 | 70.4 | 81.6 | 70.4 (ss) | extracted | yes |
| reference alone after a 200 nA, 100 ns push into ng: nbias's swing over 10..20 us, each MOS corner's worst over the passives low, typical and high, −40/27/125 C and 1.62/1.98 V (`signoff/bias_crossings.toml`) | 0.1 % | 0.00001 | 0.0002 | 0.00002 | 0.0002 % (ss, low passives, 125 C, 1.62 V) | schematic | yes |
| the same runs: the start-up node s, highest over 10..20 us (the injector's let-go) | 0.2 V | 0.027 | 0.015 | 0.044 | 0.044 V (ff, high passives, 125 C, 1.98 V) | schematic | yes |
| reference start-up after a 1 ms ramp to 1.62 V at −40 C, each MOS corner against the passives low, typical and high (`signoff/bias_crossings.toml`) | 5 us | 0 | 0 | 0 | 0 | schematic | yes |
| reference start-up after a 1 ms ramp | 5 us | 0 | 0 | 0 | 0 | extracted | yes |
| stopped ring: fault and done at the end (DR6), counter co-simulated | 1 | 1, 1 | | | 1 (tt) | extracted | yes |
| counter bench: counts and sequences against the model | 0 | 0 | | | 0 | logic | yes |
| reset test: unknown outputs after reset, RTL and gate netlist | 0 | 0 | | | 0 | logic | yes |
| routed counter: violations | 0 | 0 | | | 0 | flow | yes |
| routed counter: worst setup / hold slack, ss_100C_1v60 and ff_n40C_1v95, 5 % derate | ≥ 0 ns | 0.703 / 0.155 | | | 0.155 (hold) | flow | yes |
| ht_ring alone at its nominal bias, each corner's temperature (`signoff/ht_ring.toml`) | 8..12 MHz | 10.31 | 9.88 | 11.05 | 9.88 (ss) | extracted | yes |
| analog core powered down (`auto_pd` high, idle), supply current | 50 nA at tt, 2 uA at ff | 1.27 nA | | 245 nA | 245 nA (ff, 125 C) | extracted | yes |
| mean ring period in the window after a wake against the always-on window's, k = 4 | 0.078 % | 0.0016 | 0.0051 | 0.0019 | 0.0051 (ss) | extracted, counter co-simulated | yes |
| wake time (10 reference cycles) less the ring's settling after en rises | ≥ 0 us | 4.58 | 3.67 | 2.73 | 2.73 (ff) | extracted, counter co-simulated | yes |

Each block's current at tt (power bench, the same run) against the specification's split of its
41 uA budget; the excess is a pending row of the project's own:

| block | measured | split | met |
|---|---|---|---|
| ht_iref and ht_tdac (reference, DAC, swing divider) | 13.51 uA | 8 uA | no |
| ht_ring and ht_rbamp (the ring's tails, the replica and its amplifier) | 26.58 uA | 25 uA | no |
| ht_d2s, loaded by the counter's clock pins | 4.53 uA | 5 uA | yes |
| ht_counter's gate netlist over a k = 0 window | 1.64 uA | 3 uA | yes |

With `auto_pd` high the analog core is on only from start to done. At one k = 7 conversion a
millisecond at tt, 1.8 V, 27 C it is on for 143 us (a wake of 10 reference cycles, the clear, the
window of 128 and four more to done), so the average power is
83.3 uW · 0.143 + (1.27 nA + 356 nA) · 1.8 V · 0.857 = 11.91 + 0.55 = 12.5 uW. Here 83.3 uW is the
power bench's active figure (the counter counting at the ring's rate), 1.27 nA the analog core's
standby current and 356 nA the counter's own while it is idle with clk_ref running (standby bench),
all from the same run. The datasheet's Power-down section gives the mode.

Design figures that the DAC's span and the slope rest on (findings DR3, DR9, SR3, SR10, SR17), from
the same run; the reach's arithmetic is in `doc/trim_reach.md`, the crossings (the MOS corners
against the passives' corners, sf and fs) in `doc/crossings.md` (`make crossings`):

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| untrimmed f at code 64, % of 10 MHz | 101.2 | 89.8 | 120.7 | trim |
| DAC reach, f at codes 0..127, % of 10 MHz | 76.3..125.1 | 69.5..108.8 | 88.5..151.6 | trim |
| untrimmed, 10 mismatch samples | 98.7..102.7 | 87.4..91.4 | 117.9..122.0 | trim |
| trimmed code | 61 | 98 | 23 | trim |
| slope d ln f/dT at 27 C, %/C | 0.324 | 0.296 | 0.348 | tempsweep |
| slope, 10 mismatch samples at tt, %/C | 0.312..0.337 (σ 0.0066) | | | tempsweep |

The nominal curve (`model/nominal_curve.csv`, `make curve`, the extracted ring at tt, code 61) rises
0.326 %/C at 27 C. Over mismatch, `make mismatch` reads thirty parts of another draw
(`doc/mismatch.md`, at e130f3f, before the power-down devices re-drew the parts: worst 3.35 C over 0..100 C, mean ± 3σ within ±4.77 C, slope σ
0.0067 %/C), and `make stages` splits the slope's spread stage by stage (`doc/stages.md`).

The drawn ring (`layout/ht_ring.tcl`, `make layout`; picture `doc/ht_ring_layout.png`) measures
138.7 x 45.3 um, 6281 um² (signoff's `ht_ring.area_um2`). Six columns S1 S2 S3 R S4 S5 are placed
with a dummy column at each end; in each, the four tail units Mt (L = 16) are stacked as rows under
their cascodes. The replica column R sits among the stages and is wider than a stage column because
its 3 x 3 load array has a shorted dummy unit at each end of every row. DRC is 0 (KLayout and Magic)
and LVS matches.

![ht_ring layout](doc/ht_ring_layout.png)

## Commands

Set up and run the main job: the trim search at 27 C, then the whole circuit at the typical corner for
one k = 7 conversion at the trimmed code (ht_core on transistors, ht_counter's gate netlist
co-simulated in Icarus through ngspice's d_cosim); it prints the trimmed code, the count and the
temperature the count reads through the nominal curve (about 15 minutes on one core; the log shows
each trim read and the conversion's start and end as they come):

    make main

Its run on a fresh clone of commit 13961f2 with an empty HOME (2026-12-25, `git clone`, then `make
main`, extracted ring, other blocks schematics, auto_pd low): code 61, count 1281 (10.008 MHz),
reading 27.24 C at 27 C, in 13 minutes 49 seconds of wall time (13.0 CPU-minutes).
At k = 7 one count is 0.078 % of the frequency, about 0.24 C at the curve's 0.326 %/C.

Run the tests (builds the counter from source and draws ht_ring's layout, runs the trim procedure's
tests and the tests of the loop bench's margin and of the frequency slices, then `signoff run` whole
on each configuration in `signoff/` (`bias_crossings.toml`, the reference's hold after a disturbance
and its start-up at every MOS corner against the passives low, typical and high; `hortherm.toml`,
every row of the specification, the model, the counter's bench, reset test and OpenROAD flow, and the
faults; `ht_ring.toml`, the drawn ring's DRC, LVS, its own row and its layout fault), then prints
`signoff/pending`):

    make test

Both need PDK_ROOT (the folder that holds sky130A), FLOW_HOME (OpenROAD-flow-scripts' flow folder)
and, on PATH, ngspice (with d_cosim and Icarus's ivlng), iverilog, yosys (with read_slang), magic,
netgen, openroad, klayout, tclsh, python3 and `signoff`; the Makefile stops with a
clear error when one is missing. `.ci/run` installs the Debian packages the scripts use and runs
`make test`.

Other targets: `make counter` (the counter's gate netlist, `build/ht_counter.spice`, and the cells it
hangs on clk_ring, `build/ht_counter_load.spice`), `make cosim` (the gate netlist on the kit's
functional Verilog models for d_cosim, `build/ht_counter_cosim.vvp`), `make curve` (the nominal
curve, typical corner, −55 to 140 C), `make oppoint` (operating points at ss and sf, −40 C, 1.57 V,
and at 125 C, 1.62 V, into `doc/oppoint_*.txt`), `make layout` (ht_ring's GDS, `build/ht_ring.gds`, from
`layout/ht_ring.tcl` in Magic), `make layout-png` (`doc/ht_ring_layout.png` from the GDS),
`make crossings` (outside CI, about 30 minutes on 8 cores: the trim, tempsweep, supply and loop
benches at the MOS corners against the passives' corners, then the loop and the core's hold at the
trimmed code at the cold crossings of the passives against the transistors, into `doc/crossings.md`), `make
mismatch` (outside CI: the tempsweep at tt over 30 mismatch samples of another draw than CI's, into
`doc/mismatch.md`), `make stages` (outside CI: the per-stage record of the slope's spread, into
`build/stages/record.md`, kept in `doc/stages.md`), `make lockrange` (outside CI, about 60 CPU-minutes: the ripple shift against detuning around 4, 5 and 6
times the ripple, into `doc/lockrange.md`), `make model-linearity` (outside CI: the model bench at
tt, ss, ff, then the model's frequency over every code, into `doc/model_linearity.md`), `make
trimtests`, `make counterbench`, `make resettest`, `make flow` (the counter through the kit's stock
OpenROAD flow, `build/flow`), `make looptests` and `make holdtests` (the loop margin's and the
frequency slices' tests), `make plots` (the datasheet's curves from a `make test` run's logs and
`make lockrange`'s record; installs Debian's python3-matplotlib when it is missing).

## Sign-off

`signoff` is the project's sign-off command, installed on the machine; the project needs it and does
not carry it. `signoff run signoff/hortherm.toml` judges every row of the specification's locked
limits (`signoff/hortherm.limits.toml`, an equal copy of the lock) at the typical, slow and fast
corners and over fixed-seed mismatch samples; `signoff/bias_crossings.toml` and
`signoff/ht_ring.toml` hold the project's own rows on the reference and on the drawn ring. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row
with its measured figure and its reason; that list also holds what is not built yet.

## Documents

- `doc/datasheet.md`: the datasheet: pins, use, trim, operating conditions, electrical
  characteristics with their sources and runs, curves.
- `doc/design_review.rst`: the review table: each finding of the design review (DR1-DR10, the
  second review's two cases, SR1-SR19, the power-down's PD1-PD4 and later rows) with its failing
  case, fix, the test or run that shows it and its result.
- `doc/failures.md`: each design failure met on the way, with cause and fix.
- `doc/cpu.md`: each bench's CPU minutes on this machine.
- `doc/crossings.md`: the crossings' figures (`make crossings`).
- `doc/ht_ring_layout.png`: the drawn ring (`make layout-png`).
- `doc/oppoint_*.txt`: the operating-point printouts (`make oppoint`).
- `doc/stages.md`: the slope's spread over mismatch, stage by stage (`make stages`).
- `doc/mismatch.md`: thirty mismatch parts of another draw (`make mismatch`).
- `doc/trim_reach.md`: the DAC's reach against its largest step.
- `doc/lockrange.md`: the ripple shift against detuning (`make lockrange`).
- `doc/model_linearity.md`: the model over every trim code (`make model-linearity`).
