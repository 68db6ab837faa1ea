# hortherm datasheet

On-die temperature sensor hard macro for SKY130 (sky130A), 1.8 V. A replica-biased differential ring
oscillator near 10 MHz speeds up about 0.32 %/C; a counter counts its cycles over 2^k periods of a
1 MHz reference. Trimmed once at 27 C by a 7-bit tail-current DAC; the firmware turns the count into
temperature through the nominal curve, `model/nominal_curve.csv`.

Every figure below names its source: **schematic** (the analog blocks' SPICE netlists), **extracted**
(ht_ring from its drawn layout, capacitance only, the other blocks schematic), **model** (the
real-number model) or **flow** (the counter through the kit's OpenROAD flow), and the run that made
it. Unless a figure says otherwise, the run is `.ci/run` (`make test`) on a clean clone of commit
13961f2, 2026-12-25 (rows of `signoff/hortherm.toml` read the extracted ring); its per-run logs are
under `build/signoff/hortherm/spec/` and `build/signoff/bias_crossings/spec/`. Corners: tt 1.8 V 27 C; ss 1.62 V −40 C, resistors and
capacitors high; ff 1.98 V 125 C, resistors and capacitors low. What is not met stands in
`signoff/pending` and in the last section here.

The trim, tempsweep, curve and model benches read the ring's frequency with ngspice's time step held
at 5 ns, twenty points a cycle. At that step the ring reads slow: 10.0090 MHz against 10.0484 MHz at a
0.5 ns step (0.39 %), and 10.0496 MHz at 0.25 ns (the trim search's read at tt, 27 C, code 61,
extracted ring, of that CI run, run again with only the step changed), and the error
varies with temperature. The nominal curve and the model's parameters are made from reads at the same
step, so the model's agreement with the ring and the typical corner's temperature errors compare
reads at that step with each other and leave out the step's own bend of the curve.

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| VDD | supply | | 1.62 to 1.98 V, shared with switching logic |
| VSS | ground | | |
| clk_ref | in | | 1 MHz reference clock |
| rst_n | in | async | reset, active low; released synchronously in each clock domain |
| start | in | clk_ref | one-cycle pulse that opens a conversion; ignored while busy. It is taken from the third rising clk_ref edge after rst_n rises; an earlier pulse is ignored |
| auto_pd | in | clk_ref | high: the analog core is powered down while idle and woken by each start; low: always on. Change it only while busy is low, and after lowering it wait 10 us before a start |
| k[3:0] | in | clk_ref | window of 2^k reference cycles, 0 to 15; held during a conversion |
| trim[6:0] | in | static | trim code from the fuses (0 to 127) |
| count[19:0] | out | clk_ref | ring cycles in the window; stable while done is high, and held while the core is powered down |
| busy | out | clk_ref | high from start until done, the wake included |
| done | out | clk_ref | high once count is valid, until the next start; stays high through power-down |
| fault | out | clk_ref | with done: the ring did not answer within 2^k + 8 reference cycles, or the count is below the floor; read it as hot |

## Use

**Power-up.** Apply VDD with rst_n low and trim[6:0] driven. The reference, the replica loop and the
ring settle within 3.75 us of a 1 us supply ramp at ss (row 6); release rst_n after that.
The reference domain leaves reset through two flip-flops, so the first start is taken at the third
rising clk_ref edge after rst_n rises: hold start over that edge or a later one. A pulse over the
first or the second edge is ignored, and busy and done then never rise.

**Conversion.** Pulse start for one clk_ref cycle. The counter clears for one reference cycle, opens
the window at the next clk_ref edge for 2^k cycles, closes it, waits for the ring domain to answer and
for the ripple count to settle, then raises done about four reference cycles after the window (busy
falls at the same edge). Read count while done is high. A conversion takes 2^k + about 6 reference
cycles: 134 us at k = 7.

**Power-down.** With auto_pd high the analog core draws only leakage while the counter is idle.
A start then powers it up, the counter waits WAKE = 10 reference cycles, and the conversion runs as
above, so it takes 2^k + 15 reference cycles from the edge that takes start (143 us at k = 7). The core is powered down again
at the clk_ref edge that raises done. count, done and fault keep their values until the next start,
and clk_ring is held low while the core is down. A start is taken whenever busy is low, including the
cycle right after done, and the core is then down for at least one reference cycle. With auto_pd low
the core stays on and back-to-back conversions take no wake. After you lower auto_pd, wait the wake
time (10 us) before the next start. The Power-down section below gives the figures.

**Reading.** f = count · f_ref / 2^k; the temperature is the nominal curve read backwards,
T = N⁻¹(f), linear between its points (every 5 C, −55 to 140 C). At k = 7 one count is 0.078 % of
the frequency, about 0.24 C at the curve's 0.326 %/C at 27 C; k = 4 reads about 2 C a count. A
frequency outside the curve is not a temperature. With done, fault high means a stopped or crawling
ring (the floor is 6.5 MHz, below the curve's 7.76 MHz at −55 C): treat it as hot.

**Trim** (once, on the tester, at 27 C). `trim/tester.tcl` runs `trim/trim.tcl`'s search through the
tester's procedures `tester::write_trim`, `tester::read_count` and `tester::burn_trim`: a seven-bit
successive approximation on the count at k = 8 to 15, then the nearer of the final code and its upper
neighbour, to 10.000 MHz. It burns the code only when the best count lies within ±0.5 % of the
target; a readout that fails, is not an integer, lies outside half to twice the target, or falls as
the code rises stops the search with a message naming that readout, and nothing is burnt
(`make trimtests`: twelve cases in `tests/cases/trim/`, all passing).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| supply ripple (square, 1 ns edges, up to 50 MHz) | | | 100 | mVpp |
| die temperature (accuracy rows 1 and 2) | −40 | | 125 | C |
| clk_ref | | 1 | | MHz |
| k | 0 | 7 | 15 | |
| k during trim | 8 | | 15 | |

## Electrical characteristics

| parameter | tt | ss | ff | limit | source, run |
|---|---|---|---|---|---|
| temperature error 0..100 C after trim | 0.42 | 3.74 | 2.49 | ±5 C | extracted, CI |
| the same, ten mismatch samples at tt | 0.29..3.17 C | | | ±5 C | extracted, CI |
| the same, thirty parts of another draw at tt | worst 3.35 C; mean ± 3σ within ±4.77 C | | | ±5 C | extracted, `make mismatch` at e130f3f (before the power-down devices) |
| temperature error −40..125 C after trim | 0.72 | 11.72 | 10.42 | ±8 C | extracted, CI (not met at ss, ff) |
| trim residual at 27 C | 0.084 | 0.093 | 0.084 | 0.5 % | extracted, CI |
| the same, ten mismatch samples a corner | ≤ 0.191 | ≤ 0.170 | ≤ 0.232 | 0.5 % | extracted, CI |
| trimmed code | 61 | 98 | 23 | | extracted, CI |
| untrimmed f at code 64, % of 10 MHz | 101.2 | 89.8 | 120.7 | | extracted, CI |
| DAC reach, f at codes 0 and 127, % of 10 MHz | 76.3, 125.1 | 69.5, 108.8 | 88.5, 151.6 | | extracted, CI (doc/trim_reach.md) |
| slope d ln f/dT at 27 C | 0.324 | 0.296 | 0.348 | %/C | extracted, CI |
| static supply 1.62..1.98 V, trimmed | 0.13 | 0.49 | 1.61 | 3 C | extracted, CI |
| 100 mVpp 50 MHz ripple, worst code near the lock | 0.45 | 0.56 | 0.64 | 1 C | extracted, CI |
| settling after a 1 us ramp | | 3.75 | | 5 us | extracted, CI |
| active power, k = 0 conversion, counter on transistors | 83.3 | | | 150 uW | extracted, CI |
| supply current by block: ht_iref and ht_tdac; ht_ring and ht_rbamp; ht_d2s; counter | 13.51; 26.58; 4.53; 1.64 uA | | | 8; 25; 5; 3 uA | extracted, CI (the first two not met) |
| replica loop phase margin, cut at vbp by double injection, worst of codes 0, 64, 127 and the trimmed code | 72.3 | 70.4 | 81.6 | ≥ 45 deg | extracted, CI |
| the same loop: least \|1 + T\| (the closed loop's peaking is its inverse); crossover | 0.80; 0.60 MHz | 0.71; 1.07 MHz | 0.88; 0.33 MHz | | extracted, CI |
| the same loop at the cold crossings: ss with low passives at −40 C, 1.62 and 1.98 V; ff with high passives at −40 C, 1.98 V | | 66.3, 63.5 | 71.1 | ≥ 45 deg | extracted, `make crossings` (doc/crossings.md) |
| reference alone after a 200 nA, 100 ns push into ng, worst over the passives low, typical and high, −40 to 125 C, 1.62 to 1.98 V: nbias's swing; the start-up node s | 0.00001 %; 0.027 V | 0.0002 %; 0.015 V | 0.00002 %; 0.044 V | 0.1 %; 0.2 V | schematic, CI (`signoff/bias_crossings.toml`) |
| reference start-up after a 1 ms ramp to 1.62 V at −40 C, passives low, typical and high | 0 | 0 | 0 | 5 us | schematic, CI (`signoff/bias_crossings.toml`) |
| whole circuit, count against clk_ring's edges (k = 2) | 0 | 0 | 0 | 1 count | extracted, counter co-simulated, CI |
| model against the ring, worst of −40, 0, 27, 85, 125 C (27 C is the fit's anchor), against ring reads at the benches' 5 ns step | 0.10 | 0.16 | 0.14 | 1 % | model, CI |
| model over the trim code, step per code at 27 C (straight in code by its equation; `make model-linearity`, doc/model_linearity.md) | 0.416 % | 0.388 % | 0.441 % | | model, 74ca19e (before the ring was mended) |
| model parameters: I's and Vsw's coefficients at 27 C | 0.325, −0.021 | 0.308, −0.036 | 0.349, +0.004 | %/C | model bench, CI |
| ht_ring alone at 4 uA a stage, 0.40 V swing, at the corner's temperature | 10.31 | 9.88 | 11.05 | 8..12 MHz | extracted, CI (`signoff/ht_ring.toml`) |
| ht_ring area | 138.7 × 45.3 = 6281 um² | | | | layout, `make layout` |
| counter, routed: violations; worst setup and hold slack (ss_100C_1v60, ff_n40C_1v95, 5 % derate) | 0; 0.703 ns, 0.155 ns | | | 0; ≥ 0 | flow, CI |
| counter, routed: die area | 6338 um² (292 cells) | | | | flow, `make flow` |
| counter bench (k = 0..15, −40/27/125 C, codes 0/64/127, 1.62/1.98 V, sequences, stopped and crawling rings) | 0 failures | | | 0 | logic, CI |
| reset test, RTL and gate netlist | 0 unknown outputs | | | 0 | logic, CI |

The ripple shift does not depend on the detuning from the nearest lock (next figure): at every ratio
the shift stays within a few hundredths of a percent as the ring is tuned through n · f_ring = 50 MHz.

## Power-down

With auto_pd high the counter drives the analog core's enable, en, high from the clk_ref edge that
takes start to the edge that raises done. While en is low, ht_iref holds its mirror gates at VDD and
its NMOS gates at VSS and cuts its start-up pull-up, ht_tdac holds vpb at VDD and vbn at VSS,
ht_rbamp holds vbp at VDD, and ht_d2s holds clk_ring low with its lvt devices on a switched supply.
ht_ring carries no switch of its own, because its loads and tails are cut at their gates. When en
rises, the start-up branch starts the reference from whatever state the power-down left, and the
DAC's slew helper pulls vpb down as it does after a supply ramp.

The wake time is WAKE = 10 reference cycles, a parameter of `rtl/ht_counter.sv`. The wake bench
reads the ring's period in blocks of sixteen periods after en rises, and the latest block outside
0.078 % of the settled period ends 7.27 us after en at ff (5.42 us at tt, 5.78 us at ss, and 6.33 us
at ss from the reference's nodes forced to VSS). The window opens 11 us after en, so at least 2.73 us
of margin is left.

| parameter | tt | ss | ff | limit | source, run |
|---|---|---|---|---|---|
| analog core supply current, powered down | 1.27 nA | | 245 nA | 50 nA at tt, 2 uA at ff | extracted, CI (standby bench) |
| the same by block: ht_iref, ht_tdac, ht_rbamp, ht_ring, ht_d2s | 0.03, 0.86, 0.01, 0.04, 0.34 nA | | 7.5, 26.1, 0.17, 5.3, 206 nA | | extracted, CI |
| counter idle with auto_pd high, clk_ref running | 356 nA | | 1120 nA | | counter on transistors, CI |
| mean ring period after a wake against the always-on window (k = 4) | 0.0016 % | 0.0051 % | 0.0019 % | 0.078 % | extracted, counter co-simulated, CI |
| the same at ss from the reference's nodes forced to VSS and to VDD | | 0.0031 %, 0.0029 % | | 0.078 % | extracted, counter co-simulated, CI |
| ring settled within 0.078 % after en rises | 5.42 us | 5.78 us (6.33 us forced to VSS, 3.70 us to VDD) | 7.27 us | window at 11 us | extracted, counter co-simulated, CI |
| average power, one k = 7 conversion a millisecond | 12.5 uW | | | | from the figures above |

The average power is the active power over the 143 us that en is high, plus the standby current
over the rest of the millisecond: 83.3 uW · 0.143 + (1.27 nA + 356 nA) · 1.8 V · 0.857 = 12.5 uW.
The counter's idle current is the reference domain's flip-flops clocked at 1 MHz. The planted fault
`tests/faults/standby_startup_switch.patch` leaves out ht_iref's start-up switch, and the standby
row catches it (the core then draws 1.13 uA at tt in the CI run's faulted copy).

## Curves

Frequency and error against temperature, each corner trimmed at 27 C (tempsweep bench, extracted
ring, the CI run of 13961f2):

![frequency against temperature](freq_temp.png)

![error against temperature](error_temp.png)

Frequency against static supply at each corner's temperature (supply bench, the same run):

![supply](supply.png)

Mean shift under 100 mVpp, 50 MHz ripple against the ring's detuning from 4, 5 and 6 times the
ripple's period, tt, 27 C (`make lockrange` at 0d24e8e, doc/lockrange.md; a record of the ring
before its third round, not run again since):

![ripple against detuning](ripple_detuning.png)

The drawn ring (`make layout`, `make layout-png`):

![ht_ring layout](ht_ring_layout.png)

The curves are made by `make plots` (tools/plots.py) from a `make test` run's logs and
`make lockrange`'s record (here `make plots RUN=` the CI run's build/signoff/hortherm/spec).

## Not met

From `signoff/pending` (reasons and attempts there and in doc/failures.md): the error over
−40..125 C at ss and ff, where the ring's own coefficient leaves the typical corner's at the cold end;
the current of the bias blocks and of the ring against the specification's split; the DAC's reach and
the slope at the skewed and passive crossings (doc/crossings.md, doc/trim_reach.md); the replica
load's margin at low codes when cold (doc/oppoint_*.txt); both stretch rows. Left out of a check: the
flow's timing does not time the ripple counter's bits 1 to 19 (each clocked by the bit below); the
count is read at least two reference cycles after the window closes.
