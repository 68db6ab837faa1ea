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
| ht_iref | `cells/ht_iref.spice` | cascoded beta multiplier on res_high_po with start-up; lvt swing diode and divider (vswref) |
| ht_tdac | `cells/ht_tdac.spice` | 7-bit binary-weighted PMOS DAC, I = I_u·(B + code), into a low-voltage cascode diode (vbn, vbnc) |
| ht_rbamp | `cells/ht_rbamp.spice` | five-transistor OTA (+ vrep, − vswref) with a level-shifting follower onto vbp |
| ht_ring | `cells/ht_ring.spice` | five current-starved differential stages with symmetric lvt loads, and the replica stage |
| ht_d2s | `cells/ht_d2s.spice` | differential-to-CMOS converter on stage 5 |
| ht_counter | `rtl/ht_counter.sv` | window of 2^k clk_ref cycles, edges synchronised into the ring domain, ripple count behind a clock gate, time-out and count floor raise `fault` |
| hortherm | `cells/hortherm.spice` | top wiring (`ht_core` is its analog part); included by the benches |
| trim | `trim/trim.tcl` | production trim search: seven-bit SAR then the nearer neighbour, through a readout procedure |

## Results

Figures of `make test` (`signoff run signoff/hortherm.toml`) on a clean clone at the first cut's
closing commit (1e68edb), 2026-12-23 (8 cores, 51 minutes; SIGNOFF OPEN); every block is a schematic (the ring is not drawn yet). Unmet
rows stand in `signoff/pending` with their reasons. Corners: tt 1.8 V 27 C; ss 1.62 V −40 C, res and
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
| (7) active power, k = 4 conversion (counter 1.72 uA of it) | 150 uW | 67.2 | | | yes |
| (a) stretch: error 0..100 C | ±3 C | 0.12 | 4.59 | 5.90 | no |
| (b) stretch: supply | 1 C | 0.14 | 0.33 | 9.19 | no |
| whole circuit: count against ring edges (k = 4) | 1 count | 152 (count 9 of 161 edges) | 116 (count 0 of 116) | 249 (count 11 of 260) | no: the counter miscounts in ngspice |
| replica loop phase margin, worst of codes 0/64/127 | ≥ 45 deg | 86.0 | 75.2 | 95.0 | yes |
| reference start-up after a 1 ms ramp | 5 us | 0 | 0 | 0 | yes |
| stopped ring: fault and done at the end (DR6) | 1 | 0, 0 | | | no (same cause) |
| real-number model, counter bench, reset test, flow | | not built | | | pending |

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

Set up and run the main job (the trim search at 27 C, then the whole circuit, counter included, at
the typical corner for one k = 4 conversion at the trimmed code; prints the count and the temperature
it reads; about 35 minutes on one core, most of it the counter's 3,000 transistors):

    make main

At the first cut this job does not yet end well: the transistor-level counter miscounts in ngspice.
In its run of 2026-12-23 the trim search chose code 64 and `done` rose with `fault` low, but the
count read 983 where about 160 ring cycles fell in the window, so the frequency it stands for lies
outside the nominal curve and the bench stops with that error (`hortherm:spec:system_count` in
`signoff/pending`, docs/failures.md).

Run the tests (builds the counter from source, runs `signoff run` whole on each configuration in
`signoff/`, then prints `signoff/pending`):

    make test

Both need PDK_ROOT (the folder that holds sky130A) and, on PATH, ngspice, yosys (with read_slang),
tclsh, python3 and `signoff`; the Makefile stops with a clear error when one is missing. `.ci/run`
installs the Debian packages the scripts use and runs `make test`.

Other targets: `make counter` (the counter's gate netlist, `build/ht_counter.spice`), `make curve`
(the nominal curve, typical corner, −55 to 140 C), `make oppoint` (operating point at ss, −40 C,
1.57 V, into `docs/oppoint_ss_1v57.txt`).

## Sign-off

`signoff` is the project's sign-off command, installed on the machine; the project needs it and does
not carry it. `signoff run signoff/hortherm.toml` judges every row of the specification's locked
limits (`signoff/hortherm.limits.toml`, an equal copy of the lock) at the typical, slow and fast
corners and over fixed-seed mismatch samples. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row
with its measured figure and its reason; that list also holds what is not built yet.

## Documents

- `docs/review.md`: the design review's findings DR1-DR10, each with the test or run that shows it.
- `docs/failures.md`: each design failure met on the way, with cause and fix.
- `docs/cpu.md`: each bench's CPU minutes on this machine.
- `docs/oppoint_ss_1v57.txt`: the operating-point printout (`make oppoint`).
