# Design failures

Each failure met on the way, with its cause and its fix (or, where it is still open, the row of
`signoff/pending` that carries it). Figures name the run that made them.

## ht_rbamp: a five-transistor OTA cannot reach the loads' vbp
- Seen: the first ht_ring (ideal bias, ss, 1.57 V, −40 C) needs vbp = 0.38 V; the OTA's output floor
  with its inputs 0.4 V below VDD is its tail node plus a Vdsat, about 0.7 V there (finding DR2's
  arithmetic: the load rule Vsg − |Vt,lvt| ≥ Vsw + 50 mV asks for vbp ≤ 0.45 V, and an NMOS pair's
  Vgs − Vdsat would have to exceed |Vt,lvt| + 0.45 V).
- Cause: the plan's OTA drives vbp directly; no 1.8 V NMOS of the kit has a threshold that high.
- Fix: an NMOS source follower shifts the OTA's output down by one Vgs onto vbp; the OTA's output
  carries the compensation. `make oppoint` now shows vbp 0.61 to 0.69 V above the follower's floor.

## Replica loop: 22 degrees of phase margin at tt, code 0; negative at ss
- Seen: loop bench (`signoff sim signoff/hortherm.toml loop --corner tt --samples 0`): 22.5 / 51.5 /
  64.8 deg at codes 0 / 64 / 127 with Cc = 1.8 pF.
- Cause: crossover (1.3 MHz at code 0, where the replica's gain is highest) too near the follower's
  pole on vbp.
- Fix at tt: Cc = 4 pF gave 51 / 71 / 78 deg. At ss (LF loop gain 940 to 2400, against 30 to 210 at
  ff and tt) the margin is still −21 / −5 / +20 deg: open, `hortherm:spec:replica_loop_margin`.

## Trim range: the first cut's slow corner could not be trimmed
- Seen: trim bench at ss: untrimmed 77.3 % of 10 MHz, and code 127 reaches only 97.4 %, so the search
  stops with "best code 127 reads 2494, −2.58 %" (finding DR3); ff reads 134.1 % untrimmed.
- Cause: MIM node capacitors (±11.5 % at the cap corners) chosen for their supply and ripple
  rejection, on top of the reference's ×0.88 / ×1.22 and the swing's spread; the ring's frequency
  followed the tail current as about I^0.85, so the DAC's ±33 % of current gave ±28 % of frequency.
- Fix: see the node capacitor's mix above.

## Temperature slope about half the plan's
- Seen: first nominal curve (`make curve`, first cut of the blocks): +0.19 %/C at 27 C against the
  plan's ~0.4 %/C.
- Cause: the reference gives +0.32 %/C (the kit's weak-inversion beta multiplier gives only
  +0.20 %/C, so the pair runs at Vgs − Vt ≈ 0.3 V), and the ring's own coefficient at fixed tail
  current and swing was −0.11 %/C: the load's vbp device worked near the edge of saturation at the
  low level, so the outputs reached only ~83 % of the replica's swing, a fraction that grew with
  temperature and with the tail current (f went as I^0.85).
- First fix: a res_high_po resistor beside each load carried half the current and the vbp device was
  small: the ring's own coefficient went to −0.043 %/C, the curve to +0.28 %/C at 27 C. It failed
  next (below, "the resistor load narrowed the loop's range").
- Fix kept: no resistor, one short vbp device a side (pfet_01v8_lvt W=0.42 L=1, ht_ring's header):
  own coefficient −0.070 %/C; the curve reads +0.225 %/C at 27 C (0.26 %/C at −40 C, 0.20 %/C at
  125 C, `make curve` after the change). Still open: a slope near the plan's 0.4 %/C.

## Trim range: MIM node capacitors left the slow corner untrimmable
- Seen: trim bench at ss with MIM-only node capacitors: untrimmed 77.3 %, code 127 at 97.4 %.
- Fix: 40 % MIM to VDD and 60 % NMOS gate capacitance to VSS (ht_ring's header has the ripple,
  supply and spread of each choice): ss now reads 79.4 % untrimmed and trims at code 118. Mismatch
  samples at ss still fall outside the DAC's reach (below).

## Bias chain settled slowly after power-up
- Seen: ht_iref 15 us to 1 % after a 1 us ramp (about 6 pF of PMOS gate on 0.5 uA branches),
  ht_tdac 4.6 us (20 pF of unit gates on its 1 uA input); a whole-core run at tt read 9.23 MHz
  10 to 14 us after power-up against 9.87 MHz settled.
- Fix: mirror and cascode gates cut to a sixteenth of their area, DAC units from L=8 to L=4, and a
  start-up injector that pulls the mirror gates to VSS: the chain settles in 2.6 us at ss (block
  bench of the ht_iref and ht_tdac run folder). Cost: Iref's supply sensitivity rose from 0.26 to
  0.78 %/V, and the DAC's units match √2 worse.

## The resistor load narrowed the replica loop's range
- Seen (`signoff run` with the resistor load): tempsweep at ss (code 118): vbp fell to 0.15 V at
  80 C and 0.09 V at 125 C, where the follower's sink leaves saturation; the frequency stopped rising
  above 90 C and the reading erred by −17 C at 100 C and −52 C at 125 C. Loop bench: loop gain 0.16
  at ss code 0 and 0.36 at ff code 127, no crossover, margin printed 0 and 2 deg.
- Cause: the resistor carries about Vsw/R at every tail current, so the vbp device must cover a wider
  current ratio than the tail's (1.8 to 8.7 uA over codes, corners and temperatures) inside the
  follower's window (0.2 V to VDD − 0.76 V); at the low end the resistor alone fell short of Vsw.
- Fix: the resistor removed and the vbp device shortened (above): loop bench 75 to 95 deg with loop
  gains 24 to 1265 at every corner and code; vbp 0.35 V at ss, 125 C, code 118. At ss, −40 C,
  code 0 (1.8 uA) the load works in saturation at the low level (Vsg − |Vt| 0.35 V against the
  rule's 0.45 V), which the OTA's ceiling forces; the loop still regulates there.

## Mismatch spreads the untrimmed frequency and the slope
- Seen (`make test` on a clean clone, 2026-12-23): trim bench, ten fixed-seed samples a corner:
  untrimmed 85..118 % of 10 MHz at tt, 82..100 % at ss (five samples still 4.5 to 11.7 % low at
  code 127), 112..140 % at ff (one sample 3.8 % high at code 0). Tempsweep's ten tt samples: slope at
  27 C 0.139..0.226 %/C against 0.224 nominal; five read a frequency at −40 C below the nominal
  curve's −55 C point (the bench fails them rather than clamp), the others err up to 23.9 C.
- Cause: the smaller mirrors of the faster bias chain, the DAC's m-copied units, and a ring whose
  own coefficient depends on its tail current, so a trimmed code moves the slope.
- Open: `hortherm:spec:trim_residual_mismatch`, `temp_error_0_100_mismatch`.

## Static supply at ff, 125 C
- Seen (same run): supply bench at ff: the frequency moves 1.86 % over 1.62..1.98 V, 9.19 C at the
  125 C slope; 0.14 C at tt and 0.33 C at ss.
- Open: `hortherm:spec:supply_sensitivity`. Where the 1.86 % comes from (the follower's ceiling at
  1.62 V and 125 C, the reference's 0.78 %/V, the tails) is not yet measured block by block.

## Settling at ss
- Seen (same run): settle bench at ss: 8.06 us (ring period within 0.25 % at 8.06 us, swing within
  1 % at 6.80 us, Iref within 1 % at 3.76 us after the start of the 1 us ramp).
- Cause: the replica loop's large-signal settling at ss is slew-limited: its OTA's 0.25·Iref tail
  into Cc (ht_rbamp's designer measured 5.1 us after a large disturbance at ss).
- Open: `hortherm:spec:settle_time`.

## A kit flip-flop clocked from the converter flips with no clock edge in ngspice
- Seen: a `sky130_fd_sc_hd__dfrbp_1` toggle on clk_ring, in one deck with ht_core: Q changed state
  within one time step while clk_ring stood still, 1 to 3 times in every 25 cycles, at tt and ff,
  with the trapezoidal or Gear method and with steps of 0.2 to 5 ns. The same flop clocked by an
  ideal source beside the running ring, or alone, toggles once per edge.
- Cause (design review, SR8): at reltol = 1e-3 the ring's edges force no time point, the step stays
  at its maximum through each edge and the solver accepts states with storage nodes flipped; at ff,
  125 C the trapezoidal method's alternating ringing flips them even at 1e-4.
- Fix: `method = gear` and no reltol looser than 1e-4 wherever kit flip-flops are clocked by the
  ring (the power bench); elsewhere the counter is co-simulated (next entry).

## The transistor-level counter miscounts in ngspice
- Seen (`make test`, clean clone of the first cut, 2026-12-23): system bench count 9 / 0 / 11 at
  tt / ss / ff against about 160 clk_ring edges, done still low at 24.8 us; stopped bench: fault and
  done low at 31.8 us; `make main` counted 983 for about 160 ring cycles.
- Cause (design review, SR8): (a) the start pulse (3.6 to 4.4 us) held no rising edge of clk_ref, so
  no conversion started and the count was flops flipping behind a closed gate; (b) the decks'
  reltol = 1e-3 and (c) the trapezoidal method, which flip the kit's flip-flops (entry above).
- Fix: the rows that read the count (system, stopped, the main job) co-simulate the counter's RTL
  in Icarus through d_cosim (`benches/cosim/`), clk_ring loaded by the kit cells that the gate
  netlist puts on it; one stimulus for every whole-circuit deck (`benches/lib/conversion.sp`) places
  start on a clk_ref edge by construction. The power bench keeps the transistor-level counter, with
  method = gear and reltol = 1e-4.

## The first co-simulated conversion never started
- Seen (`signoff sim signoff/hortherm.toml system --corner tt`, 2026-12-23): busy never rose; the
  RTL alone in Icarus with the same stimulus did the same.
- Cause: start was high across the second clk_ref edge after rst_n rose, the edge at which the
  reference domain's reset synchroniser releases; the state machine was still in reset there.
- Fix: `ht_stim` derives start from the reset time (high across the third edge after release), so
  no deck can place it wrongly.

## signoff keeps only a listed cell's own subcircuit from its netlist
- Seen (`make main`, 2026-12-23): `unknown subckt ... ht_counter_load` when the load subcircuit was
  written into build/ht_counter.spice beside ht_counter.
- Cause: the run's cells file holds ht_counter and the kit cells it uses, not the file's other
  subcircuits.
- Fix: the load is its own generated file, build/ht_counter_load.spice.

## The co-simulated gate netlist at unit delay stops ngspice
- Seen (`signoff sim signoff/hortherm.toml system --corner tt`, 2026-12-23): "time reversal ... in
  Icarus Shim VPI" errors, no count, with the kit's models compiled with UNIT_DELAY = #1.
- Cause: the flops' 1 ns delays leave events pending in Icarus while ngspice rejects a time step and
  goes back; the co-simulator cannot go back.
- Fix: zero delay (UNIT_DELAY left undefined: Icarus warns that it takes it as empty). The gate
  netlist at zero delay counted as the RTL in 60 random conversions in Icarus (ring periods 60 to
  140 ns, k = 0 to 4; a run outside the project: the counter bench is not built yet).

## The main job's k = 7 conversion ran over 15 minutes
- Seen (`make main`, 2026-12-23): the conversion had not ended when signoff stopped the bench.
- Cause: XSPICE devices cut trtol to 1 for the whole circuit (58 s for 15 us against 36 s at 7), and
  the kit cells on clk_ring cost as much again.
- Fix: `.options xtrtol=7` in benches/cosim/ht_counter_cosim.sp (the co-simulated runs step as every
  other bench does); the main job then took 8.5 minutes.

## ht_tdac's output 1.6 % low at code 64, drifting +1.55 % over −40 to 125 C
- Cause: its input copy of the nbias unit sits at Vds ≈ 0.37 V while ht_iref's diode sits at
  Vds = Vgs ≈ 0.67 V. The offset is trimmed out; its drift enters the slope at every corner alike.

## Benches: the ring's frequency depends on the simulator's tolerance
- Seen: one reading at 60 C, tt: 10.33 MHz at reltol = 1e-3, 10.50 at 1e-4, 10.52 at 1e-5.
- Cause: the trapezoidal time step on the ring's edges; at 1e-3 charge errors also reach the
  replica loop's high-impedance node.
- Fix: `[spice] options = "reltol=1e-4"` for every run (0.2 % from the 1e-5 figure, the same at every
  corner and temperature, so it cancels in the curve's ratios to first order).

## The counter at transistor level is slow in ngspice
- Seen: 24 us of the 300-cell first netlist with ideal clocks ran 11 minutes (tran step 0.1 ns,
  which ngspice takes as the largest step).
- Fix: a 5 ns print step (ngspice's largest step then follows the edges), and a smaller counter:
  the window is timed by bit k of the reference-domain counter and the count floor by a shift of
  the count's top bits, not by comparators (225 cells).

## Second round on the schematic (design review SR1-SR10): ht_rbamp
Runs in the amplifier's run folder (`signoff sim signoff/hortherm.toml settle|loop|supply`, block decks).
- **Two-stage amplifier with the weak-inversion pair kept** (NMOS W=4 L=2 at 0.125 uA a side, Miller
  Rz-Cc): margins 64..110 deg, but the settle bench at ss read 14.6 us (was 8.06). Cause: in weak
  inversion slew / (2π f_unity) is 2·n·UT for any class-A pair, so the replica's pole fixes the slew.
  Fix: a low-gm/I pair (W=0.5 L=16, moderate inversion) on a whole nbias unit of tail current.
- **Start-up helpers** (a pfet gated by vrep pulling oa up; then vbp pulled down through an NMOS):
  settle 7.6 us or worse, vbp relaxing between 0.05 and 0.97 V at ss. Cause: once released, oa sat
  at VDD and slewed back through Cc, and vrep's snubber delayed the release. Removed.
- **Sink equal to the tail** (1 Iref each): oa ran to ~1.45 V while vbp slewed down (the second
  stage cut off) and its return undershot vbp to 0.05 V; settle 7.0 us. Cause: the sink carries the
  tail's current through Cc plus vbp's own charge. Fix: sink 2 Iref, the common source doubled.
- **Cd cut to 7x7 um**: Iref's copy rang at the ring's frequency (±1.1 %) for 3 us (settle 6.25 us
  for Iref alone): vbp, high-impedance at 7 MHz, coupled the load gates onto nbias through the sink's
  gate. Fix: Cd 12x12 um (settle 4.93 us with the first-cut reference; loop margin at ss 55 deg).
- **Finding SR6's attribution**: at ff, 125 C, code 16, 1.62..1.98 V the first amplifier moved
  vrep − vswref by only 1.0 mV while VDD − vswref (ht_iref) moved 8.3 mV; the two-stage amplifier
  holds vrep − vswref to 0.25 mV and the supply row read 8.06 C (was 9.19). The rest is the
  reference's supply rejection at the hot corner (below).

## Second round: ht_iref and ht_tdac (SR1, SR3, SR4)
Runs in the bias chain's run folder (block decks over seeds 1..10, `signoff sim ... trim`).
- **lvt mirror scaled to 64 um2 a side** (2 units W=2 L=16): σ(Iref) 4.6 % (was 15.3 %): the
  beta multiplier multiplies a mirror error by ~3 (K = 4); at lvt's 13.89 mV·um 1 % of Iref needs
  ~1000 um2 a side, and pfet_01v8 does not fit (Vsg ~1.3 V at ss, −40 C, 1.57 V). Kept: 6 units
  W=1 L=16 a side at 2 uA branches, σ(Iref) 2.07 % at tt, 2.23 % at ss; the rest needs another
  topology (a degenerated mirror, or an inverted multiplier).
- **384 um2 a side** (12 series units): σ(Iref) 1.42 %, but Iref settled in 11.5 us at ss (6x
  overshoot after the injector) and the cascodes kept only +13 mV, which left Iref ±1 % noisy under
  the running ring. Cause: C(pg)/gm grows with area at fixed current. Withdrawn.
- **3 uA a branch** with six units: settle 20.6 us, XM2c at +16 mV over Vdsat. Withdrawn.
- **lvt at L = 24 or 32**: the kit's pfet_01v8_lvt bins stop at L = 20.2 um ("could not find a
  valid modelname"): long gates are drawn as series units.
- **Iref goes as 1/R^2.01** (the core in strong inversion): the resistor corner alone moves the
  tail current 0.69..1.40 x; with a 7-bit DAC, reach (B ≤ 65) and the largest step ≤ 0.9 %
  (B + lowest code ≥ 103) cannot both hold over the crossings' 75..138 % (finding SR3). Open.
- **The reference's supply rejection at the hot corner** (first round's cell): Iref moved 7.8 % and
  VDD − vswref 4.2 % over 1.62..1.98 V at ff, 125 C. Cause: the left branch needs the mirror's and its
  cascode's Vsd(sat) over nc, about 1.73 V at ff, 125 C: the cascodes left saturation below ~1.8 V.
  Fix: mirror units W=2 L=16, PMOS cascodes W=48 L=4, smaller Rp and Rn, wider NMOS cascodes: every
  device saturated at ff, 125 C, 1.62 V; Iref spans 0.65 %, the supply row at ff 0.41 C.
- **A wider setting pair** (moderate inversion, for a smaller exponent of 1/R and supply span): the
  supply span fell to 0.34..0.42 % but Iref's slope fell from +0.315 to +0.20..0.25 %/C: the +0.31 %/C
  comes from deep strong inversion at long L. Withdrawn.
- **Settling with the wider mirror**: Iref within 1 % at 6.42 us at ss (from 4.31 us): a 4..6x overshoot
  after the injector, then the core's own slow mode (τ ≈ 0.9 us). A weaker injector, a stronger
  turn-off and smaller cascodes left it at 5.8..12 us (block deck).

## Second round: ht_ring (SR2, SR5, SR10)
Runs in the ring's run folder (an ideal-bias block bench: ideal tail current at +0.33 %/C into a copy
of the tail unit diode, ideal 0.40 V swing, an integrating loop on vbp; `signoff sim ... tempsweep`).
- **Ideal loop unbounded**: a false operating point at sf (vbp −9.3 V). Fix: vbp clamped to the rails
  (also in benches/ring_block.sp).
- **Own coefficient read with a flat tail current**: −0.071 %/C at tt, half the review's −0.120: f goes
  as I^0.87, so the current's +0.33 %/C adds (γ − 1)·0.33 = −0.043 %/C. The bench drives the tail with
  +0.33 %/C.
- **Larger loads at the same W/L** (W=0.84 L=2 / W=1 L=2.4 / W=1.5 L=3.6): own coefficient −0.114 →
  −0.136 / −0.152 / −0.188 %/C at tt. Cause: the load's channel charge on the output grows as it goes
  deeper into triode (hot, high current).
- **A more linear (lower W/L) load** (W=0.42 L=1.5, W=0.84 L=2.8): −0.084 / −0.122 %/C, but vbp railed
  at ss and sf, 125 C, 1.62 V, code 127: the tail current spans ~4x over corners and codes, which
  W/L ≈ 0.42 already stretches across the amplifier's output window.
- **A series res_high_po in the load** (~93 kohm): the loop railed at every corner (I·R alone exceeds
  Vsw at 4 uA; one small enough for 8.7 uA carries a current-dependent 17..37 % of the swing).
- **A pfet_01v8 accumulation capacitor beside the MIM**: own coefficient +0.003 %/C at tt but spread
  0.049 %/C over corners; whole core: error 6.12 C over 0..100 C at ss. Cause: the MIM moves ±11.5 %
  with the cap corner and the PMOS capacitor does not, so the compensating share moved with it.
  Fix: no MIM; the flat part is a pfet_01v8_lvt accumulation capacitor: own coefficient −0.007..+0.010
  %/C at tt, ss, ff, sf, fs (was −0.092..−0.130).
- **Ripple pull at the 5 ns step**: 0.52 to 0.60 % at tt, 5:1, with the old or new ring, a filtered
  supply or a ripple of zero amplitude. Cause: the ripple source's breakpoints every 10 ns set the
  time steps, while the clean run has none. With a 0.5 ns maximum step the zero-amplitude pull is
  0.003 %, the real one 0.114 % (old ring) and 0.001 % (new ring) at +0.6 % detuning. Fix: the ripple
  bench steps at most 0.5 ns.
- **A tail-to-VDD capacitor** (20 / 60 fF), tried while that artefact was taken for coupling: no
  change at 20 fF, +13 % frequency at 60 fF. Dropped.
- **Mismatch, tt, ten seeds** (schematic ring): slope 0.301..0.394 %/C (−11..+16 % of nominal),
  error over 0..100 C 0.42..9.73 C, three samples over 5 C, one below the curve's −55 C point at
  −40 C (before: worst 23.9 C, five below). The worst samples are those whose VDD − vswref (0.357 /
  0.382 / 0.435 V against 0.40) and vrep − vswref (+5 to +6 mV) move most: ht_iref's swing diode and
  divider, and ht_rbamp's lvt mirror. Open (`temp_error_0_100_mismatch`).

## Layout: the drawn ring ran 17 % slower than its schematic
- Seen: the ring block bench (`signoff sim signoff/ht_ring.toml ringblock`) read 8.07 MHz extracted
  against 9.67 MHz on the schematic at tt.
- Cause: about 25 fF more on each output: the capacitors' n-well to the substrate (12.8 fF to VSS on
  n1), wiring to VDD (7.7 fF) and the links' coupling (~4 fF).
- Fix: the lvt capacitor from 5.84 to 4.67 um a side (the temperature-flat share, so the pfet_01v8
  share that cancels the own coefficient stays): the whole core reads 99.95 % of 10 MHz at code 64
  on the extracted ring (trim bench, tt).

## Second round: ht_iref's settling (SR7)
Runs in the reference's third run folder (block deck at ss, −40 C, 1.62 V, 1 us ramp; the settle bench).
- **A bounded injector** (a resistor in XMSi's source, 50 k..1 M, or a weaker XMSi): Iref within 1 %
  at 4.2..10 us (strong injector 5.84 us): too little current leaves pg and pc (~8 pF of gates) high for
  longer, and the core then rises with the same ~1 us tail. Cause: the core's own slow mode.
- **An NMOS-side start-up** (a pfet from VDD into ng or nc, switched by s): 1 % only after 9 us or
  never in 10 us: XMSd turns s off as ng nears Vt, and the core climbs at its weak-inversion current.
- **A lead capacitor on the mirror's drain x1**: a kick at pg showed τ = 1.02 us; a capacitor to VSS on
  x1 speeds that mode (on pg, pc, ng or nc it slows it, 0.22..0.38 us/pF): 3 pF gives τ ≈ 0.5 us,
  4..5 pF rings, 10 pF oscillates. Kept: a 3 pF MIM to VSS (an ideal one to VDD rang step to step).
- **PMOS cascodes W=24 L=2** with the lead: settle 4.04 us at ss, but Iref's span over the supply at
  ff, 125 C rose 0.65 → 0.79 % (low gm·ro). Kept W=36 L=3: settle 4.28 / 4.21 / 4.99 us at ss / tt /
  ff (from 7.06 / 7.73 / 7.46), Iref's span 0.69 %. Still open: a start-up that hands over near the
  final current (the injector overshoots 4..10x).

## Replica loop: 28 degrees at ss once the ring's larger loads and the drawn ring landed
- Seen: loop bench at ss (`signoff sim signoff/hortherm.toml loop --corner ss`): 57 / 37 / 28 deg at
  codes 0 / 64 / 127, crossover up to 4.1 MHz (the amplifier was tuned on the first ring's 5 um2 of
  load gates on vbp; the ring now puts 44 um2 there).
- Fix: Miller Cc 20 → 24 um a side and Rz 250 → 180 squares: 74.2 / 77.5 / 87.8 deg at ss / tt / ff,
  65..79 deg at the crossings tried (sf_rchi, ss_rclo, sf, tt_rchi); settle row 4.12 us at ss
  (4.00 us before). Cc 28 um with Rz 150 squares held 71 deg but settled in 5.15 us at ss.

## Ripple row still over 1 C with the node capacitors on VDD
- Seen (CI on a clean clone of 0fae550, ripple bench at 0.5 ns steps): 1.14 C at tt (code 64 at 5:1,
  0.37 % pull), 1.10 C at ss (code 105 at 6:1); the first cut read 2.25 / 1.05 / 2.03 C at the 5 ns
  step, whose own artefact was ~0.6 %.
- Cause: not a lock. Every code read the same ~0.35 % drop, near the lock or 0.85 % from it. Runs of
  ht_core at tt, code 72 (1.03 of 5:1), each block on its own supply (run folder ripple3): ripple on
  every block −0.51 %, on ht_iref alone −0.51 %, on the ring and converter alone −0.13 %, on ht_rbamp
  alone −0.02 %. ht_iref alone (its copy into a 1 V sink): Iref's mean −0.62 % and VDD − vswref
  −0.25 % under ripple. Its 3 pF lead capacitor held x1 to VSS while pc follows VDD, so XMP1c's Vsg
  carried the ripple and the cascode rectified it.
- Tried (ht_iref alone, Iref's mean under ripple; Iref's 1 % settling at ss −40 C after a 1 us ramp):
  lead capacitor on VSS −0.62 %, 3.09 us; on VDD +0.17 %, 2.72 us; on VSS with 1 pF from pc to x1
  −0.77 %, 4.31 us; from x1 to pg +0.18 %, 6.81 us; split, 1.5 pF to each rail, −0.05 %, 2.78 us.
  All on VDD settled the whole core late (settle bench at ss 5.67 us against 4.12: the DAC's mirror
  started late behind the gentler Iref, and the replica loop railed vbp and slewed back at the tail's
  I/Cc); a first stage at 2 Iref with a 4 Iref sink recovered 0.5 us of it at +3 Iref of power.
- Fix (third attempt): the lead capacitor split, 1.5 pF to VSS and 1.5 pF to VDD. Ripple bench at tt
  (`signoff sim signoff/hortherm.toml ripple --corner tt`): 0.56 C (0.18 %), clk_ring's edges equal
  to the ring's cycles; settle bench at ss 4.49 us. The rest is the ring's own (−0.13 % with its
  supply alone rippled).
- The bench: clean runs take the ripple's edges at zero amplitude and both runs step at most 1 ns
  (at 1 ns, a plain clean supply against the zero-amplitude one read 0.02 %; at 0.5 ns 0.003 %); the
  clean run is 10 us (no beat), the rippled one 40 us.
- The bench's own bias, found at ss (ripple bench 0.96 C, 0.29 %, at codes 102, 103 and 105): the
  ripple run starts from the operating point at the pulse's first value, the trough, and the bias
  chain takes ~3 us to recover; windows of 40 cycles from 1, 3, 5, 8, 12, 18 and 24 us read −0.82,
  −0.23, −0.19, −0.19, −0.23, −0.22 and −0.21 % (ss, code 105). The rippled run now settles 4 us
  before its window. A PWL source that starts at the mean and repeats (r=) was tried: ngspice 45
  steps it to 0 V at one of its repeats (1.2005 us).

## Mismatch on the extracted ring
- Seen (same CI run): tempsweep over ten seeds at tt: 0.98..9.00 C over 0..100 C, three samples over
  5 C, all ten inside the nominal curve (the schematic ring read 0.42..9.73 C with one below it);
  trim over thirty samples: every residual within 0.37 % (ss sample 9 trims at code 127), untrimmed
  93.0..103.3 % at tt (first cut 85..118 %).

## CI over 30 minutes
- Seen: `.ci/run` took 43.5 minutes on 8 cores (clean clone of 0fae550), against 30.
- Cause: the ripple bench ran four ngspice runs at once at each corner, 48 us at 0.5 ns steps, about
  165 CPU-minutes that the CPU table (its run folders' wall time) counted as 50; the power run, a
  25-minute k = 2 conversion with the counter on transistors, started 19 minutes in, behind the rows
  ahead of it in the limits file; every frequency read ran 1.5 us of settle and a window sized for a
  ring 15 % slower than the corner's coldest; the tempsweep's mismatch samples swept −40..125 C
  though their row reads 0..100 C.
- Fix: ripple runs at 1 ns with clean runs of 10 us (both with the ripple's edges), two codes either
  side of the lock; power over a k = 0 window with reset released at once (10.3 minutes alone; at
  1 ns steps the counter drew 19 % more, so 0.5 ns stays); 1 us settle (0.5..2.5 us read within
  0.01 % at ss, −40 C) and windows sized from the nominal curve; the mismatch samples sweep 0..100 C.
  Each frequency deck prints its elapsed time, which the CPU table sums. CI on a clean clone of
  a16eff9: 29.3 minutes; the power run ended it (started at 14.7 minutes, slowed beside the ripple
  bench's runs).


## The counter's flow (OpenROAD, sky130hd)
- **Clock groups against the synchronisers' bounds**: `set_clock_groups -asynchronous` beside max
  delays on the synchronisers left `win_ref -> win_meta` unconstrained in `report_checks`. Cause:
  OpenSTA ranks a clock group like a false path, above a max delay. Fix: no clock group; each crossing
  gets `set_max_delay -ignore_clock_latency` and `set_false_path -hold`.
- **The ripple bits as generated clocks**: one divide-by-2 generated clock for each of the ripple
  counter's 19 bits, for the report only, hung OpenROAD for over 10 minutes (killed). Fix: the bits
  stay unclocked, their outputs bounded to the count port (pending `flow_ripple_bits`).
- **Slow and fast Liberty**: SLOW/FAST_LIB_FILES under the flow's platform folder stopped synthesis
  (the platform ships only the typical view). Fix: ss and ff from the kit's sky130_fd_sc_hd/lib.
- **flow/run.sh quoting**: an apostrophe in a `"${VAR:?message}"` opened a quote and bash failed 34
  lines later. Fix: no apostrophe in such messages.

## The real-number model
- **Icarus and string parameters**: Icarus 13 fails with "Unable to bind variable" when a module
  passes its own string parameter down to a child's, and a `case` on a `string` gives VVP operand
  width errors. Fix: the benches take the PARAMS path as a macro; the model compares parameter names
  as packed ASCII vectors.
- **The DAC's B does not fit the ring**: over codes 0..127 the ring spans 1.72:1 at tt against the
  DAC current's 1.99:1 (B = 128); a power law through codes 0 and 127 missed code 64 by 0.88 %. Fix:
  f linear in (b + code), b from the ring at codes 0 and 127 (176 / 194 / 163 at tt / ss / ff).
- **A divider fault too weak to catch**: ht_iref's XRb on res_generic_po moved Vsw's coefficient
  only from −247 to −425 ppm/C (about 4 C, under the 5 C limit): the divider's ratio follows only
  the difference of the two resistors' coefficients. res_generic_nd's well diode made Vsw
  non-monotonic above 100 C. Fix: the planted slip is the setting resistor XRs on res_generic_po
  (l = 985, Iref at 27 C about the same): Iref's coefficient 2953 → 2011 ppm/C, tempsweep 12.18 C
  at tt (0.16 C clean); the model bench on the faulted copy still reads 0.62 %.
- **No 27 C row in the block sweep**: a −40..125 C sweep in 5 C steps has no 27 C point and the
  bench stopped on it. Fix: sweep −43..127 C.
- **The model woke at 0 Hz**: after `wait (!stop)` the ring loop could run before `f_hz` followed
  stop, read 0 Hz and stop the simulation (found by the counter bench). Fix: one zero delay after
  the wait.

## The counter's bench and reset test
- **Count moved while done after a stopped ring ran again**: the ring stopped inside a window, the
  conversion timed out (done, fault), and when the ring ran again 2..3 more edges were counted
  (13 failures). Cause: the ring domain's window closes only on ring edges. Fix: after a time-out
  the reference domain shuts the gate (shut_ref) until the next start; the bench's restart case now
  runs by default (0 failures).
- **Unknown count after reset on the gate netlist**: with clk_ring high through reset, count was X
  from release until the first conversion (80 bits), the RTL 0. Cause: the gate's latch has no reset
  and stays unknown until clk_ring falls; the kit's flop model then clocks an X. Tried: ANDing the
  gated clock with the ring domain's reset (unknowns 0, but the flow read −7.3 ns of clock-gating
  hold on the AND), a reset on the latch (synthesis made it a latch and a NAND on the clock, the same
  −7.4 ns). Fix: the count's asynchronous clear takes the ring domain's reset instead of rst_n, so
  the count stays zero until clk_ring has run two edges and the latch has passed a closed enable
  (unknowns 0, counter bench 0 failures, flow hold +0.151 ns).
- **A string parameter from the bench**: Icarus 13 overrides a string parameter only from a literal.
  Fix: the PARAMS path as a macro (-DHT_MODEL_PARAMS).

## CI time with the model, the logic benches and the flow
- Seen: at a16eff9 CI took 29.3 minutes with the power run ending it; the model bench (three corners),
  the flow and the model fault (the tempsweep again at three corners, after the rows) were still to
  come.
- Fix: frequency reads settle 0.5 us (the same 0.01 % at ss, −40 C); the tempsweep runs its
  temperatures three at a time and a bench's extra parallel runs go at a lower priority, so the
  single runs beside them (the power run) keep their cores.

## Third round: the bias chain (ht_iref, ht_tdac)
Runs in the bias chain's run folder (block decks over 30 seeds at code 64, and `signoff sim
signoff/hortherm.toml stages|settle|supply|ripple|oppoint`, `signoff sim benches/crossings/crossings.toml
tempsweep --corner ss_rclo|sf_rclo|tt_rclo|tt_rchi`).
- **The swing diode fed from the trimmed tail current** (a copy of ht_tdac's output stacks, finding
  SR16's suggestion): VDD − vswref's coefficient across the resistor corners moved from
  +0.013 / −0.024 / −0.053 to −0.011 / −0.023 / −0.032 %/C (tt_rclo / tt / tt_rchi), but the coefficient
  of the DAC's output over the swing spread 0.049 %/C instead of 0.004, and the DAC's reach shrank.
  Cause: Iref's own coefficient falls as its current rises (0.328 / 0.288 / 0.258 %/C at tt_rclo / tt /
  tt_rchi), and a swing fed from the same 1/R² current cancels it. Withdrawn: the diode stays on the
  core's current.
- **The divider eight times larger** (its 1/R share small): the swing coefficient's range over the
  resistor corners stayed 0.067 %/C and its nominal moved to −0.074 %/C. Withdrawn.
- **ss_rclo's 21.3 C** (finding SR16) was not the swing: at ss, 1.62 V and low sheet resistance the
  core left saturation when hot (XM2c −0.115 V and XMP1c −0.110 V over Vdsat at 100 C). Fix: mirror
  units W=4 L=16, cascodes W=72 L=3, Rn removed, NMOS cascodes W=20 L=1: saturated at 100 C at every
  MOS corner with low sheet resistance; ss_rclo reads 6.9 C over 0..100 C (still short by 52 mV at
  125 C on XMP1c).
- **A plain copy of XM1 as the DAC's input** (eight units on ng, in place of XMP3 → XMnb → XN1): the
  input's slope σ fell only from 0.0075 to 0.0069 %/C, because XM1's own threshold is counted twice.
  Fix: a copy of the degenerated branch (XM2's sixteen units over XRd), which carries about two thirds
  of the mirror's error that XM1's side does: 0.0038 %/C. It sinks 2 Iref straight from the DAC's
  reference gate vpb, so four mirror steps are gone.
- **Settling with the wider mirror**: with 1.5 pF leads the settle row read 5.41 us at ss; 2.25 pF
  3.77 us; 3 pF rang (−21 % undershoot, 5.29 us). Kept 2.6 pF to each rail with the W=72 cascodes:
  3.96 us.

## Third round: the ring, its replica and the amplifier
Runs in the ring's run folder: the stages bench at code 64 on the tt part and the CI's ten samples
(schematic blocks, the bias chain of before the round above), and device-group runs with one group's
mismatch switched off at a time.
- **The replica's own loads and tails carried the spread**: on the cells of the per-stage record the
  replica stage's loads gave σ 0.0169 %/C and its tails 0.0093 of the slope's 0.0232
  (doc/stages.md). Fix: the replica's load as 3 x 3 load units (three in series in each of three
  columns, the W/L of one unit at nine times its area), the loads 7.4 um² (W=1.84, L=4.03), the
  tail unit Mt at W=1.2, L=16 under a wide lvt cascode, and ht_tdac's output diode the same unit.
- **The amplifier's offset took over**: with the replica mended, switching off ht_rbamp's mismatch
  alone cut the slope's σ from 0.0094 to 0.0042 %/C (the other groups 0.0010..0.0038). Cause: the
  lvt mirror of 8 um² a side sets most of the offset. Fix: 32 um² a side (W=2, L=16), the second
  stage and Rz resized for the loop, and the vbp capacitor removed, because the nine replica loads
  already hold vbp to VDD and more capacitance there rang the loop at ss. Slope σ at code 64: 0.0064.
- **The mended ring ran 23 % fast**: with the new loads and tails, code 64 read 12.27 MHz at tt on
  the schematic (trim code 15). Fix: node capacitors XQ 3.8 um and XA 5.15 um square (10.10 and
  9.62 MHz with both scaled by 1.24 and 1.31 in area, the ring's own coefficient rising to +0.034 and
  +0.039 %/C, so the XQ share was set again from a fit of 1/f and of the coefficient over seven
  sizes).
- **The drawn ring ran 16 % slow again**: the redrawn layout adds about 25 fF a node (about 10 fF
  of it the node capacitors' own n-well), and the ring block bench read 7.52 MHz at ss (row
  ``ring_freq`` at least 8). Fix: the node capacitors sized on the extracted ring (XA 3.33 and 3.0 um
  read 10.50 and 10.89 MHz at code 64); see the ring's cell for the values kept.

## Row 2 at −40 C on the mended ring
Runs in the ring's run folder on drawn copies: the stages bench at tt, ss and ff (codes 64, 103 and
25) at −40, 0, 27, 100 and 125 C, each term's change from 27 C against the tt part's, divided by the
tt curve's slope, so that the terms add up to the reading error.
- **Seen**: ss reads +10.5 C and ff −9.7 C at −40 C (row ``temp_error_full``, limit 8). Iref gives
  +3.9 / −5.4 C and the swing reference −3.2 / +5.3 C, which cancel, and the ring's own coefficient
  (f · Vsw / I) gives +9.8 / −9.6 C. The ring alone on an ideal bias, at a fixed 4 uA and 0.40 V
  (ring block bench over −40..125 C), rises 2.4 / 3.2 / 4.3 % from −40 to 27 C at ss / tt / ff, about
  a third of it; the rest is the frequency's exponent in the tail current (about 0.58 / 0.67 / 0.76 at
  ss / tt / ff, from the two runs' difference), which the current's 27 % rise over those 67 C brings in.
- **A wider input pair** (W=4, so that the stage switches more fully when cold): the ring's own
  coefficient from −40 to 0 C stayed at −0.156 %/C at ss and −0.061 at ff (−0.156 and −0.059
  before). Withdrawn.
- **Loads of half the area** (W=1.3, L=2.85, the same W/L): +9.8 / −8.8 C, the slope rising to
  0.342 %/C. The load's channel charge is a small part of the exponent's spread. Withdrawn, because
  the ring's and the replica's loads would lose the matching that row 1 over mismatch rests on.
- **Less of the pfet_01v8 node capacitor** (XQ 3.3 um, XA 4.8 um): +9.7 / −9.6 C, with the slope down
  to 0.257 %/C. The ring alone with nearly all of its node capacitance in XQ spreads 0.054 %/C from −40
  to 0 C over the corners, with nearly all in XA 0.011 %/C, but XQ is what lifts the slope: the spread
  and the slope fall together. Withdrawn. Row 2 stays pending (signoff/pending).

## The ring block bench, the model and CI's time after the ring was mended
- **The ring block bench read 17.7 MHz at ff** (row ``ring_freq`` at most 12, in signoff/ht_ring.toml):
  its ideal replica loop (gain 1000, filtered at 1 us) crossed over near 200 MHz, above vrep's own
  pole with the nine-unit replica, so it oscillated and vbp averaged 1.08 V at tt against 0.72 V at
  its operating point. Fix: the filter at 200 us (crossover near 1 MHz). The ring then reads
  9.73..10.92 MHz over −40..125 C at tt, ss and ff at its nominal bias.
- **The model missed row ``model_error`` at ss and ff** (1.14 and 1.04 %, limit 1): its C at 27 C
  came from codes 0 and 127, and the frequency is not linear in the code, so the model read 0.2 to
  0.3 % off at the trimmed code even at 27 C; C's quadratic through −20 and 105 C then missed 1 % at
  125 C. Fix: C at the trimmed code from the trim's own read at 27 C, and ln C as a cubic in dT
  through −30, 55 and 115 C (on the CI run's reads, a smooth curve through every point left the cubic
  within 0.2 % at the compared points).
- **CI took 38.0 minutes and 258 CPU-minutes** on a clean clone (limits 30 and 180): the redrawn ring
  had 201 devices, 96 of them the tail cascodes' fingers, and the ripple bench's rippled runs grew
  with it (about 14 minutes each beside the other benches). Fix: each cascode in one finger (129
  devices), and the ripple bench's clean reads over 3 us instead of 10 (the clean ring has no beat).
  The next clean run still took 31.3 minutes and 192.8 CPU-minutes, with runs of the records
  beside it for most of it. Fix: a read cache shared by the benches of one run (build/reads), since
  the trim, tempsweep, supply, ripple and model benches each trimmed the same parts again at 27 C;
  a bench waits for a read that another is making.
- **Still over at 1faf77c**: 30.2 minutes and 184.1 CPU-minutes, the ripple bench the largest part
  (its nine rippled runs of 40 us). Fix: each code's rippled window spans four periods of its beat
  with the ripple, between 16 and 40 us, so only codes near the lock keep 40 us (row 5 moved by at
  most 0.02 C). CI at e130f3f: 24.7 minutes and 149.6 CPU-minutes (doc/cpu.md).

## Power-down

- **ht_d2s leaked 3.2 uA at ff, 125 C with en low** (standby bench, first cut). Its lvt mirror
  devices XM6 and XM7 (W = 2, L = 0.35) each leak about 1.3 uA with their gates at VDD, into the
  held output and into the NMOS diode. Fix: the lvt diodes and mirrors on a switched supply through
  a header XHd. The header first had L = 0.15, which itself leaked 0.2 uA hot; at L = 0.5 (W = 4)
  ht_d2s draws 0.21 uA at ff, 125 C and 0.3 nA at tt.
- **The settle row moved from 4.78 to 4.94 us at ss** (limit 5 us) when ht_rbamp's first-stage
  output oa got a pull-up for power-down. The replica loop's last ringing excursion then just
  crossed the 0.25 % band later. oa needs no hold, because with nbias at VSS nothing draws current
  through the second stage, so the pull-up was removed (4.54 us on the same bench).
- **The wake bench's first settle measure read 29 us at ss** for a ring that had settled in 4 us:
  blocks of eight ring periods scatter by ±0.09 % in the simulation at ss, beyond the 0.078 % band.
  Fix: blocks of sixteen periods (scatter within ±0.05 %), which read 3.6 to 5.3 us at ss and
  6.1 us at ff, and WAKE = 8 (the window opens 9 us after en).
- **WAKE = 8 left 0.96 us at ff** in the CI run of 5df6a9d: there the sixteen-period blocks (1 us
  at ff) put the settling at 7.04 us. The ring approaches its period with a time constant near 1 us
  at ff, hot. Fix: WAKE = 10.
- **CI took 31.7 minutes and 188.6 CPU-minutes** at 5df6a9d (limits 30 and 180), with the wake
  bench's five runs (about 21 minutes) and the standby bench added, and the wake bench started last.
  Fix: the wake runs end when the window closes (en's rise at the start's edge places the window,
  instead of the count at done), and the model bench takes its reads at codes 0 and 127, at the
  trimmed code at 27 C and at −40, 0 and 125 C exactly as the trim and tempsweep benches make them,
  so that the run's read cache serves them.

## ht_iref's start-up branch held on at fast transistors with high passives

- **Seen**: ht_iref alone at ff, resistors and capacitors high, 1.98 V, −40 C, disturbed by a 200 nA,
  100 ns pulse into ng, grew into a limit cycle at 1.45 MHz (nbias 0.63 to 1.14 V about 0.667 V, s 0
  to 1.62 V); at 27 C, 1.98 V a smaller cycle remained (nbias ±6 mV). ht_core there, trimmed, ran at
  27.6 MHz with its frequency spreading 10.3 % over 1 us slices. At ff with typical passives, −40 C,
  and at ff with high passives, 125 C (both 1.98 V) s sat at 0.45 and 0.26 V without a cycle. No
  bench ran the reference at these crossings, and the frequency benches read sixteen cycles from
  0.5 us, before a cycle grows.
- **Cause**: the pull-up XMSp's current grows with VDD − V(ng) and with fast PMOS, while the
  pull-down XMSd, one unit of XM1, carried one unit's current, which the high sheet resistance
  lowers. At the operating point both carried 349 nA, XMSd saturated, s sat at 0.58 V and XMSi fed
  114 nA into pg: a second loop round the core. The pull-up outdrew one unit by 1.39 times at that
  corner, 1.10 at 27 C and 0.92 at 125 C (high passives), 1.01 with typical passives at −40 C.
- **Fix**: XMSd at W 0.5, L 3, four units' current on a quarter of one unit's gate. It now outdraws
  XMSp by at least 2.69 times over tt, ss, ff, sf and fs at 1.98 V; s stays at or below 0.044 V over
  every MOS corner against the passives low, typical and high, −40, 27 and 125 C, 1.62 and 1.98 V,
  and nbias returns flat (signoff/bias_crossings.toml, rows reference_hold and reference_release).
  The operating point at tt is unchanged to six digits. Attempts withdrawn on the settle row at ss
  (4.54 us before, limit 5 us), which moves by a few tenths of a microsecond with any change of the
  start-up, because the ring period rings through its 0.25 % band on the replica loop's recovery:
  four XM1 units (4.86 us), three (4.98 us), one W 2 L 12 device (5.27 us), W 1 L 6, W 0.5 L 4 and
  W 0.5 L 2 (5.07, 5.06, 5.11 us), two L 20 pull-ups in series with two units (5.14 us), and a
  weaker injector, W 0.42 at L 2, 4 and 8 with four units (5.43, 5.65, 5.25 us). Two units or
  W 0.5 L 6 settled in 4.58 and 4.63 us but outdrew the pull-up only 1.4 times at the failing corner
  (s 0.094 V), too thin a margin. Block runs in the reference's run folder, ss settle 4.69 us with
  the fix on the cells of that run.
- **What the mend showed**: with the start-up branch let go, `make crossings` reads ff with high
  passives at 1.98 V trimming at code 112 (104 before) and erring 15.2 C over −40 to 125 C (9.29 C
  before). The earlier figure was read with Iref 26 % high at −40 C and a trim biased at 27 C by the
  branch that had not let go; the new one is the ring's own coefficient when cold, as at ss and ff
  (`crossings_error_full` in `signoff/pending`).

## Replica loop: 17 degrees at ss on the loads that ht_rbamp drives

- **Seen**: the loop bench cut vbp with an inductor and drove the loads' side through 1 F, so the
  ring's and the replica's load gates (about 1.3 pF with the drawn ring's wiring) sat on the
  injected side and ht_rbamp's output drove only the cut: 60.3 degrees at ss. Cut by double
  injection with each side on its closed-loop load, the loop read 21.9 / 17.4 / 19.4 / 17.7 degrees
  at ss (codes 0, 64, 127 and the trimmed 98) and 28.6 / 43.6 / 55.3 / 42.9 at tt, crossover 0.6 to
  1.3 MHz, the least |1 + T| 0.23 at ss. A 20 nA step into vbp at ss, code 64 rang at 1.3 MHz,
  decaying by about 0.55 each half cycle.
- **The bench's own first cut** read 37.4 degrees at ss: it took the phase against T at 10 Hz, but
  the loop's dominant pole lies at a few hertz, so T had already lagged 20 degrees there. The sweep
  now starts at 1 mHz, and the bench's tests include a loop with its dominant pole at 3 Hz.
- **Cause**: ht_rbamp's Miller capacitor was set with only the cut on its output. In the macro the
  load gates put the second stage's pole near gm6/C(vbp), about 1.5 MHz at ss, and the snubber on
  vrep (Rs about 300 kohm, Cs 0.65 pF) put both its zero and its pole with vrep's own capacitance at
  the crossover, where the replica alone lagged about 50 degrees from 0.1 to 3 MHz.
- **Fix**: XM6 at W 1.2, L 2 (its gate was most of oa's capacitance, which with Rz made a pole near the
  crossover; W/L 0.6 keeps vbp's ceiling), Cc about 1.8 pF (30 um a side) with Rz about 340 kohm,
  and the snubber at Rs about 170 kohm with Cs about 1.8 pF, so its zero sits near 0.5 MHz and its
  pole above the crossover. No current added; MIM area 1800 um² from 900. Loop bench: 72.3 / 70.4 /
  81.6 degrees worst at tt / ss / ff, the least |1 + T| 0.71 or more; 66.3 / 63.5 / 71.1 degrees at
  ss with low passives (1.62 and 1.98 V, −40 C) and ff with high passives at −40 C, 1.98 V. The same
  step into vbp now overshoots once by 1.05 mV and does not ring. Row 6 at ss 3.75 us (4.54 before).
- **Attempts withdrawn** (block runs in the amplifier's run folder, margins by the mended bench):
  XM6 shrunk with the old Cc and snubber, Rz 100 / 260 / 500 squares: worst −14.7 / 23.8 / 20.1
  degrees at ss with low passives, 1.98 V, because the snubber still sat at the crossover; Rs halved
  with the old Cs: 2.4 degrees, its zero moved up into the crossover; the sink doubled to 4 Iref
  with XM6 twice as wide: about 15 degrees more, at 2 uA over a share already exceeded; XM6 W 0.5
  L 1 (0.6 degrees better than W 1 L 2) and W 2 L 4 (2.6 degrees worse); XM6 W 1 L 2, whose higher
  Vdsat lowered vbp's ceiling by 7 to 20 mV at `make oppoint`'s corners; Cs 38 um with Cc 26 um
  (64 degrees worst) and Cs 34 um with Cc 28 um, which settled the ring's period in 4.59 and
  4.09 us at ss, because a larger Cs delays it.
- **Left open**: at ss with low passives, 125 C, 1.62 V, code 127 vbp sits at ht_rbamp's floor and
  the loop's DC gain is 0.04, so it has no crossover, with the old cell as with the new. Parts of
  that corner trim near code 2. A range limit, listed in `signoff/pending` (`loop_range_ss_rclo_hot`).
