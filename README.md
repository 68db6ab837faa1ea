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
│ divider ├───(−)──►┌──────────┐ vbp  │     │ vrep                  clk_ref  k[3:0] start, rst_n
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
| ht_counter | `rtl/ht_counter.sv` | window of 2^k clk_ref cycles, edges synchronised into the ring domain, ripple count behind a clock gate, time-out and count floor raise `fault` |
| hortherm | `cells/hortherm.spice` | top wiring (`ht_core` is its analog part); included by the benches |
| trim | `trim/trim.tcl` | production trim search: seven-bit SAR then the nearer neighbour, through a readout procedure |

## Results

Figures of `.ci/run` (`make test`, that is `signoff run signoff/hortherm.toml`) on a clean clone of
commit 8527ccf with an empty HOME, 2026-12-23 (8 cores, 37 minutes; SIGNOFF OPEN); every block is a
schematic (the ring is not drawn yet). The analog rows read the same figures as the first cut's run
(1e68edb): no cell has changed since. Unmet rows stand in `signoff/pending` with their reasons. Corners: tt 1.8 V 27 C; ss 1.62 V −40 C, res and
cap high; ff 1.98 V 125 C, res and cap low.

| row (specification) | limit | tt | ss | ff | met |
|---|---|---|---|---|---|
| (1) temperature error 0..100 C after trim | ±5 C | 0.12 | 4.59 | 5.90 | no (ff) |
| (1) the same, 10 mismatch samples at tt | ±5 C | 0.62..23.9; 5 samples read below the curve | | | no |
| (2) temperature error −40..125 C | ±8 C | 0.12 | 7.49 | 8.35 | no (ff) |
| (3) trim residual | 0.5 % | 0.023 | 0.178 | 0.123 | yes |
| (3) the same, 10 mismatch samples a corner | 0.5 % | ≤ 0.18 | 5 of 10 out of range | 1 of 10 out of range | no |
| (4) static supply 1.62..1.98 V | 3 C | 0.14 | 0.33 | 9.19 | no (ff) |
| (5) 100 mVpp 50 MHz ripple, mean shift (tt: worst of codes 62..66 and two phases) | 1 C | 2.25 (code 62; 0.23 at the trimmed 64) | 1.05 | 2.03 | no |
| clk_ring edges against ring cycles under ripple (second review, case 1) | 2 | 0 | 0 | 0 | yes |
| (6) settling after a 1 us power-up ramp | 5 us | | 8.06 | | no |
| (7) active power over a k = 2 window, counter on transistors (1.60 uA of it) | 150 uW | 66.9 | | | yes |
| (a) stretch: error 0..100 C | ±3 C | 0.12 | 4.59 | 5.90 | no |
| (b) stretch: supply | 1 C | 0.14 | 0.33 | 9.19 | no |
| whole circuit from power-up, counter's gate netlist co-simulated: count against clk_ring's edges (k = 2) | 1 count | 0 (40 of 40) | 0 (29 of 29) | 0 (65 of 65) | yes |
| replica loop phase margin, worst of codes 0/64/127 | ≥ 45 deg | 86.0 | 75.2 | 95.0 | yes |
| reference start-up after a 1 ms ramp | 5 us | 0 | 0 | 0 | yes |
| stopped ring: fault and done at the end (DR6), counter co-simulated | 1 | 1, 1 | | | yes |
| real-number model, counter bench, reset test, flow | | not built | | | pending |

The whole-circuit rows run ht_core on transistors with the counter's gate netlist co-simulated in
Icarus (the kit's functional Verilog models, through ngspice's d_cosim; clk_ring loaded by the kit
cells that the netlist puts on it); the power row runs the counter's gate netlist on transistors.

Design figures the DAC's span and the slope spread rest on (findings DR3 and DR9), from the same run:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| untrimmed f at code 64, % of 10 MHz | 100.0 | 81.9 | 128.6 | trim |
| untrimmed, 10 mismatch samples | 85.3..118.1 | 82.3..99.6 (5 out of range) | 112.2..140.4 (1 out of range) | trim |
| trimmed code | 64 | 116 | 16 | trim |
| slope d ln f/dT at 27 C, %/C | 0.224 | 0.211 | 0.239 | tempsweep |
| slope, 10 mismatch samples at tt, %/C | 0.139..0.226 (5 samples gave none) | | | tempsweep |

The nominal curve (`model/nominal_curve.csv`, `make curve`) rises 0.26 %/C at −40 C, 0.225 %/C at
27 C and 0.20 %/C at 125 C.

## Commands

Set up and run the main job: the trim search at 27 C, then the whole circuit at the typical corner for
one k = 7 conversion at the trimmed code (ht_core on transistors, ht_counter's gate netlist
co-simulated in Icarus through ngspice's d_cosim); it prints the trimmed code, the count and the
temperature the count reads through the nominal curve (about 8.5 minutes on one core):

    make main

Its run of 2026-12-23 at commit 02982ee (`make main`, schematic): code 64, count 1281 (10.008 MHz),
reading 27.38 C at 27 C. At k = 7 one count is about 0.35 C.

Run the tests (builds the counter from source and draws ht_ring's layout, runs `signoff run` whole on
each configuration in `signoff/` (`hortherm.toml`, every row of the specification; `ht_ring.toml`,
the drawn ring's DRC, LVS, its own row and its layout fault), then prints `signoff/pending`):

    make test

Both need PDK_ROOT (the folder that holds sky130A) and, on PATH, ngspice (with d_cosim and Icarus's
ivlng), iverilog, yosys (with read_slang), magic, netgen, tclsh, python3 and `signoff`; the Makefile stops with a
clear error when one is missing. `.ci/run` installs the Debian packages the scripts use and runs
`make test`.

Other targets: `make counter` (the counter's gate netlist, `build/ht_counter.spice`, and the cells it
hangs on clk_ring, `build/ht_counter_load.spice`), `make cosim` (the gate netlist on the kit's
functional Verilog models for d_cosim, `build/ht_counter_cosim.vvp`), `make curve` (the nominal
curve, typical corner, −55 to 140 C), `make oppoint` (operating point at ss, −40 C, 1.57 V, into
`doc/oppoint_ss_1v57.txt`), `make layout` (ht_ring's GDS, `build/ht_ring.gds`, from
`layout/ht_ring.tcl` in Magic), `make layout-png` (`doc/ht_ring_layout.png` from the GDS),
`make crossings` (outside CI, about 10 minutes on 8 cores: the trim, tempsweep, supply and loop
benches at the MOS corners against the passives' corners, into `doc/crossings.md`).

## Sign-off

`signoff` is the project's sign-off command, installed on the machine; the project needs it and does
not carry it. `signoff run signoff/hortherm.toml` judges every row of the specification's locked
limits (`signoff/hortherm.limits.toml`, an equal copy of the lock) at the typical, slow and fast
corners and over fixed-seed mismatch samples. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row
with its measured figure and its reason; that list also holds what is not built yet.

## Documents

- `doc/design_review.rst`: the review table: each finding of the design review (DR1-DR10, the
  second review's two cases, SR1-SR13) with its failing case, fix, the test or run that shows it and
  its result.
- `doc/failures.md`: each design failure met on the way, with cause and fix.
- `doc/cpu.md`: each bench's CPU minutes on this machine.
- `doc/crossings.md`: the crossings' figures (`make crossings`).
- `doc/ht_ring_layout.png`: the drawn ring (`make layout-png`).
- `doc/oppoint_ss_1v57.txt`: the operating-point printout (`make oppoint`).
