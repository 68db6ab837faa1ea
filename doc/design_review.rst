Review table
============

The design review's findings (hortherm: design review of the architecture: DR1-DR10 on the plan, the
second review's two cases, SR1-SR13 on the first cut, SR14-SR18 on the design as built), one row
each: the failing case, its severity, the fix or the reason for none, the test or run that covers it,
and its result. Rows DR1-SR13 give the results of the CI run of commit 74ca19e (``.ci/run``, that is
``make test``: the trim tests, then ``signoff run`` on signoff/hortherm.toml and
signoff/ht_ring.toml, on a clean clone with an empty HOME, 2026-12-24, 8 cores) unless they name
another run; rows SR14-SR18 and DR2 give those of the same CI run on commit e130f3f, after the third
round of mending, and of the records they name. ht_ring is simulated from its drawn layout
(extracted, capacitance only), the other blocks from their schematics. Block runs named in a row were
made in the block's run folder outside the repository, and are summarised in doc/failures.md.
Rows PD1-PD4 come from a review of the duty-cycled power-down as built, by a reviewer who had no
part in it, and give the results of the CI run of commit 4e84d13. The last three rows (SR19, the
start-up branch's hold, the datasheet's two statements) give those of the CI run of commit 13961f2.
Per-run figures of the CI run are in build/signoff/hortherm/spec/<bench>/<corner>/.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 20 22 24

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - result
   * - DR1
     - Replica loop wired as positive feedback (+ vswref, − vrep): the loop latches at a rail at power-up.
     - high
     - + vrep, − vswref in ht_rbamp.
     - loop bench: low-frequency sign of the return ratio (``lf_gain_codeN`` > 0 is negative feedback; a margin ≤ 0 is printed otherwise) at codes 0, 64, 127; settle bench: ``vrep_err_mv`` after settling
     - negative feedback at every corner and code: ``lf_gain`` 116..191 (tt), 551..1265 (ss), 24..73 (ff); margins 86.0 / 75.2 / 95.0 deg worst at tt / ss / ff. ``vrep_err_mv`` 3.1 mV at ss after settling (the OTA's offset). Met
   * - DR2
     - The 0.4 V swing sits below every PMOS threshold; the OTA and converter could not take their inputs at ss, −40 C, 1.62 V.
     - high
     - lvt loads, swing PMOS and mirrors; low-voltage cascode diode under the DAC; headroom budget at 1.57 V.
     - ``make oppoint``: every device's Vds − Vdsat, the replica load's Vsg − \|Vt\| − Vsw and vbp against ht_rbamp's output range (its second stage's, from XM7's to VDD less XM6's Vdsat) at ss, −40 C, 1.57 V, codes 64 and 127, in ``doc/oppoint_ss_1v57.txt``
     - ``make oppoint`` at commit 1faf77c's cells (2026-12-24, schematic blocks), codes 0, 64 and 127: at ss, −40 C, 1.57 V every conducting device keeps at least 51.6 mV over Vdsat (was 37 mV at a9fc693); vbp stays 0.33 to 0.47 V above the second stage's floor. The replica's load keeps −58 / +16 / +75 mV against the 50 mV rule (pending ``headroom_budget``, finding SR15). The DAC's power-up slew helper (two long devices in series) is exempt as a start-up device
   * - DR3
     - The DAC could not reach the kit's corners; a pinned code was written silently.
     - high
     - Spread budget; B set from the measured spread; the trim fails a part whose best code misses ±0.5 %.
     - trim bench: ``untrimmed_pct``, ``reach_lo_pct``, ``reach_hi_pct`` and ``code`` at every corner and mismatch sample, and at the crossings (doc/crossings.md); a pinned code stops the search with an error (trim/trim.tcl), and the bench prints that part's residual, which fails the row; the trim procedure's tests (tests/trim/trim.test, ``make trimtests``, run by ``make test``) feed trim/tester.tcl twelve known count sequences from tests/cases/trim: clean parts at both ends of the reach, the nearer neighbour, k = 10, garbled readouts (not an integer, out of range, falling), codes pinned at 0 and 127, a readout that errors, a window too short, a tester missing a procedure
     - untrimmed 99.96 / 86.36 / 122.0 % at tt / ss / ff, codes 64 / 105 / 23, DAC reach printed (``reach_lo_pct``, ``reach_hi_pct``); thirty mismatch samples all within 0.50 % (ss sample 6 at code 127, 0.491 %): ``trim_residual_mismatch`` met. Crossings: sf_rchi out of reach (SR3). The trim tests: 12 of 12 pass; each failing part stops with a message naming its readout and nothing is burnt
   * - DR4
     - One C equivalent taken at the 27 C slope, not at the row's own temperature.
     - medium
     - Budgets in % at the lowest slope; conversions use the curve's slope at the row's temperature.
     - supply and ripple benches print ``slope_pct``, the nominal curve's slope at the corner's temperature that they divide by
     - supply ``slope_pct`` 0.223 / 0.263 / 0.203 %/C at tt / ss / ff (the curve's slope at 27, −40 and 125 C); ripple prints the same
   * - DR5
     - The ripple bench missed the injection-lock worst case near 5:1.
     - high
     - 40 us windows, interpolated edges, codes ±1 and ±2 and two phases, worst taken; lock-range make target.
     - ripple bench: rippled windows of about 40 us after a 4 us settle, clean ones of 10 us with the ripple's edges at zero amplitude, frequency from interpolated crossings, the trimmed code and the two codes either side of each corner's nearest lock (SR11), at most 1 ns a step; per-case figures in its bench.log; ``make lockrange`` (benches/lockrange.tcl, outside CI) runs five codes around each of 4:1, 5:1 and 6:1 at tt, 27 C, into doc/lockrange.md
     - 0.36 / 0.72 / 0.32 C at tt / ss / ff (worst codes 64 / 103 / 23, locks 5:1 / 6:1 / 4:1; every code near the lock shifts alike, so the shift is the bias chain's rectification, not a pull). Row 5 met. ``make lockrange`` at 0d24e8e: shifts −0.07 to −0.13 % (0.23 to 0.40 C) over detunings of −0.55 to +1.46 %, smallest at 5:1 with 0.04 % detuning; no lock
   * - DR6
     - A stopped ring read as cold, or hung the readout.
     - high
     - Time-out at 2^k + 8 reference cycles and a count floor raise fault, read as hot.
     - stopped bench (whole circuit, ht_core on transistors, the counter's gate netlist co-simulated, vbn held at ground): rows ``stopped_ring_fault`` and ``stopped_ring_done``; the counter bench (tests/counter, around the real-number model: a stopped ring before and inside the window, one that runs again while done is high, a crawling ring and rings either side of the floor) and the reset test (tests/reset, RTL and gate netlist), rows ``counter_bench`` and ``reset_unknowns``
     - fault and done high at 21.8 us with clk_ring still (clk_ring held at 5 uV). Met
   * - DR7
     - The counter's power was twice its share.
     - medium
     - Ripple counter behind a clock gate, read after the window.
     - power bench: ``i_counter_ua`` (the counter's gate netlist on transistors, its own supply source, method = gear) beside ``p_active_uw``
     - ``i_counter_ua`` 1.79 uA of ``p_active_uw`` 86.7 uW at tt over a k = 0 window (1.60 uA over k = 2 in the CI run of 0fae550): inside the 3 uA share. Met
   * - DR8
     - Counting k ≥ 8 windows on transistors would overrun CI.
     - medium
     - Frequency from edge times over 32 cycles; counting judged by the system row and the logic bench.
     - benches read the frequency from edge times over 32 cycles after a 0.5 us settle (0.5 to 2.5 us read within 0.01 % at ss, −40 C); the whole-circuit rows co-simulate the counter (SR9); doc/cpu.md gives each bench's budget and minutes
     - CI took 29.0 minutes of wall time on 8 cores (doc/cpu.md), the model, logic benches, flow and faults included. Met, with a minute to spare
   * - DR9
     - The slope and its spread rested on unchecked assumptions (bin-dependent mobility exponent, zero-TC swing PMOS).
     - medium
     - Setting NMOS and bin named in ht_iref; slope spread budgeted (±3 %).
     - tempsweep bench: ``slope_27_pct`` at every corner and mismatch sample; the setting NMOS and its bin are named in ht_iref's header (nfet_01v8 W=0.5 L=12, bin 41)
     - ``slope_27_pct`` 0.322 / 0.293 / 0.341 %/C at tt / ss / ff (−9 % / +6 % of nominal against the budget's ±3 %); mismatch samples 0.306..0.372 %/C. Row 1 met at every corner; row 2 open at ss and ff
   * - DR10
     - Temperature error judged at the corners only, though the reference pair's offset enters the slope.
     - high
     - A locked row over ten fixed-seed mismatch samples at tt; setting pair sized for its offset.
     - row ``temp_error_0_100_mismatch``: tempsweep over ten fixed-seed samples at tt
     - 0.82..10.50 C over the ten samples, four over 5 C, all inside the curve (first cut 23.9 C, five below it; 0.98..9.00 C at 0fae550, before the reference's lead capacitor split added an instance and moved every sample's draws): open
   * - Case 1 (second review)
     - Ripple could add clk_ring edges that the ring's frequency does not show: the counter would count them while the ripple bench read the ring alone.
     - high
     - The ripple bench runs the transistor-level converter loaded by a counter flop (``sky130_fd_sc_hd__dfrbp_1``) on the rippled supply and counts clk_ring's rising crossings against the ring's cycles; more than two off fails row 5.
     - ripple bench at every corner; the project's row ``ripple_clock_edges``
     - 0 / 0 / 0 extra edges at tt / ss / ff. Met
   * - Case 2 (second review)
     - A nominal curve that stops at −40 and 125 C, read with clamping, hides errors at both ends, and the count floor needs the −55 C count.
     - medium
     - ``make curve`` simulates −55 to 140 C every 5 C; a reading outside the table fails, never clamps.
     - benches/lib/ring.tcl (``ring::reading``); model/nominal_curve.csv
     - The curve spans −55 to 140 C; a reading outside it stops a bench with an error (seen on mismatch samples in the first cut's run). Met
   * - SR1
     - ht_iref's lvt PMOS mirror sized for the wrong mismatch figure (13.89 mV·um): 6 to 8 % σ of Iref.
     - high
     - Mirror as separate lvt units, W=2 L=16, six a side (192 um² a side), the copy as three units, the setting pair as 4 + 16 separate units, the swing diode W=4 L=12; 2 uA branches. pfet_01v8 does not fit the headroom at ss, −40 C, 1.57 V (doc/failures.md). 1 % of Iref would need ~1000 um² a side: another topology (degenerated mirror, inverted multiplier), not done.
     - ten-seed block deck of ht_iref at tt and ss, 27 and 100 C (the bias chain's run folders); rows ``temp_error_0_100_mismatch``, ``trim_residual_mismatch``
     - σ(Iref) 14.3 → 1.99 % at tt, 15.7 → 2.23 % at ss; σ of Iref(100 C)/Iref(27 C) 2.0 → 0.33 % (tt); σ(VDD − vswref) 5.5 → 1.02 %. Partly met (aim 1 %); mismatch rows: tempsweep over ten seeds at tt 0.98..9.00 C (three samples over 5 C, all inside the curve; first cut 23.9 C with five below it); trim over thirty samples every residual within 0.37 % (first cut: six out of reach)
   * - SR2
     - One 0.42 um² replica load sets the bias of all ten ring loads: about 10 % of swing per σ, temperature-dependent.
     - high
     - Loads pfet_01v8_lvt W=1.3 L=2.85 (3.7 um², σVt 7.2 mV, a third of before), drawn as two fingers; the replica among the stages in the drawn row (S1 S2 S3 R S4 S5), every stage from one procedure. A larger load or a lower W/L leaves the amplifier's vbp window (doc/failures.md).
     - row ``temp_error_0_100_mismatch`` (ten seeds at tt); ring alone with ideal bias over ten seeds (the ring's run folder)
     - ring alone: σ of its own coefficient 0.047 → 0.016 %/C; whole core: tempsweep over ten seeds at tt 0.98..9.00 C (three samples over 5 C, all inside the curve; first cut 23.9 C with five below it); trim over thirty samples every residual within 0.37 % (first cut: six out of reach). Open: the worst samples are those whose swing reference and amplifier offset move most (ht_iref's swing diode and divider, ht_rbamp's lvt mirror)
   * - SR3
     - The DAC's reach was checked only at paired corners; res and cap high on a slow-NMOS corner read 75 % untrimmed.
     - high
     - Spread cut at two sources: no MIM in the ring's node capacitor (MOS only, about ±3 % with the MOS corner), SR1 and SR4. Not cut: Iref goes as 1/R^2.01 (the core in strong inversion; a weaker inversion loses the slope, doc/failures.md). B kept at 128: with 7 bits, reach (B ≤ 65) and a largest step ≤ 0.9 % (B + lowest code ≥ 103) cannot both hold over the crossings.
     - ``make crossings`` (doc/crossings.md): the trim bench's ``untrimmed_pct``, ``reach_lo_pct``, ``reach_hi_pct`` at the 13 crossing corners; rows ``trim_residual``, ``trim_residual_mismatch``
     - crossings: untrimmed 78.0 (sf_rchi) .. 141.1 % (fs_rclo); sf_rchi out of reach (code 127 at 95.2 %, residual 4.81 %), fs_rclo trims at code 1 (reach_lo 99.3 %); every other crossing trims within 0.14 %. trim_residual 0.036 / 0.113 / 0.110 % at tt / ss / ff; untrimmed 99.96 / 86.35 / 122.0 %, reach 73.3..126.0 / 64.7..107.1 / 87.5..155.8 %; thirty mismatch samples all within 0.37 %. Open (``sr3_dac_reach`` in signoff/pending)
   * - SR4
     - One tail-unit stack in ht_tdac sets all ring tail currents: about 6 % per σ.
     - high
     - Output diode of four separate unit stacks, the DAC's input copy four nbias units (each diode stack carries one ring tail stack's current).
     - ten-seed block deck of ht_tdac at tt, code 64 (the bias chain's run folder); mismatch rows
     - σ of the unit tail current against Iref 3.87 → 1.56 % at tt, code 64; DNL −0.84..+1.07 LSB, all ten monotonic. Partly met (aim 1 %: XMnb as several units and eight stacks, +4 uA, not done)
   * - SR5
     - Each part is trimmed onto the ripple's 5:1 lock; the NMOS gate cap to VSS couples each ripple edge into the timing nodes.
     - high
     - Node capacitance referred to VDD only: two PMOS in accumulation (gate on VDD, S/D/well on the output). The rest was not a pull: every code read the same drop, which ht_iref made by rectifying the ripple in its cascodes (its lead capacitor held the mirror's drain to VSS); the capacitor is now split between VSS and VDD. The ripple bench runs the codes either side of each corner's nearest lock, in parallel, at most 1 ns a step, its clean runs with the ripple's edges at zero amplitude and its rippled runs after a 4 us settle (doc/failures.md).
     - row ``ripple_shift`` at tt, ss, ff with ``code_worst`` and ``ratio`` printed; ``make lockrange`` for the detuning around each lock (doc/lockrange.md)
     - 0.36 C at tt (code 64, 5:1, 0.12 %), 0.72 C at ss (code 103, 6:1, 0.22 %), 0.32 C at ff (code 23, 4:1, 0.09 %); 1.14 / 1.10 / 1.09 C at 0fae550, first cut 2.25 / 1.05 / 2.03 C (at the 5 ns step). Met
   * - SR6
     - The replica loop's gain at ff, 125 C is too low for row 4 (OTA gain about 18, follower 1/n).
     - high
     - ht_rbamp: no follower; a second gain stage (lvt PMOS common source on VDD, NMOS sink) drives vbp directly (gain ≥ 4,370 at ff, 125 C, code 64). The rest of row 4 at ff was ht_iref's supply rejection at the hot corner (its cascodes left saturation): every device of ht_iref now saturated at ff, 125 C, 1.62 V.
     - a DC sweep of VDD on ht_rbamp with the replica at ff, 125 C, code 16 (the amplifier's run folder); row ``supply_sensitivity``
     - Δ(vrep − vswref) over 1.62..1.98 V 1.0 → 0.25 mV; row 4: 1.31 / 1.78 / 2.16 C at tt / ss / ff (was 0.14 / 0.33 / 9.19; stretch 1 C not met). Met
   * - SR7
     - Settling at ss is slew and start-up (Cc, Cd slewed by sub-uA currents after Iref's 3.8 us).
     - high
     - ht_rbamp: a low-gm/I pair on a whole nbias unit of tail current slews the Miller Cc, the sink at twice the tail, Cd 12x12 um; ht_iref: shorter PMOS cascodes and a 3 pF lead capacitor on the mirror's drain that damps the core's slow mode, split between VSS and VDD for the ripple (SR5; all on VDD the start-up slowed to 5.67 us).
     - row ``settle_time`` at ss; the settle bench at tt and ff once; loop bench at tt, ss, ff and the crossings
     - row 6: 4.49 us at ss (was 8.06; Iref 2.89, swing 3.78, period 4.49 us; 4.12 us with the lead capacitor all on VSS); loop margin 77.5 / 74.2 / 87.8 deg at tt / ss / ff, 71..92 deg at the crossings. Met; the injector still overshoots 4..10x (a start-up that hands over near the final current is not built)
   * - SR8
     - The whole-circuit bench could not count: the start pulse held no clk_ref edge; reltol = 1e-3 and the trapezoidal method flip the kit's flip-flops clocked from the ring.
     - high
     - One stimulus (benches/lib/conversion.sp) places start across a clk_ref edge after the reference domain leaves reset, by construction. The rows that read the count co-simulate the counter's gate netlist (the kit's functional Verilog models, zero delay) in Icarus through d_cosim, clk_ring loaded by the kit cells that the netlist puts on it. The power row keeps the transistor-level counter with method = gear, reltol = 1e-4.
     - row ``system_count`` at tt, ss, ff (count against clk_ring's rising edges in the window found from clk_ref, start and k in the waveform); rows ``stopped_ring_fault``, ``stopped_ring_done``
     - count_error 0 / 0 / 0 at tt / ss / ff (40 / 29 / 67 edges, k = 2), done high and fault low; stopped ring: fault and done high. Met
   * - SR9
     - CI took 51 minutes on 8 cores; the transistor-level counter runs held it above 30.
     - high
     - Whole-circuit runs at k = 2 with the counter co-simulated (about 2 CPU-minutes each); power alone keeps the transistor counter, over a k = 0 window from the operating point with reset released at once. XSPICE's cut of trtol to 1 is undone (``.options xtrtol=7``), so the co-simulated runs step as the other benches do. Frequency reads settle 0.5 us and size their run from the nominal curve; mismatch samples of the tempsweep run 0..100 C only (their row's range); the ripple bench steps 1 ns, not 0.5 ns, with 10 us clean runs.
     - CI's time; doc/cpu.md
     - 29.0 minutes of wall time on 8 cores with the model, logic benches, flow and faults (doc/cpu.md; the rows 24.6, the faults 4.2); 29.3 at a16eff9 without them, 43.5 at 0fae550, whose ripple bench ran four runs at once at 0.5 ns and whose table counted only their wall time. The power run, 10.3 minutes alone, starts behind the rows ahead of it. Met
   * - SR10
     - The slope follows the NMOS-to-PMOS skew: sf errs −14.3 C at 100 C, fs +12.2 C.
     - high
     - Node capacitor of two PMOS in accumulation: a pfet_01v8 share whose capacitance falls as it warms cancels the load's coefficient, a pfet_01v8_lvt share is flat; no MIM, so the share does not move with the cap corner. The ring's own coefficient (ideal bias) is −0.007..+0.010 %/C at tt, ss, ff, sf, fs (was −0.092..−0.130).
     - ``make crossings`` (doc/crossings.md): tempsweep at sf, fs and the passives' corners; rows 1 and 2 at tt, ss, ff
     - slope at 27 C 0.252 (sf) / 0.322 (tt, curve) %/C; sf errs 8.11 C over 0..100 C and 19.7 C over −40..125 C; fs (nominal passives) reads below the nominal curve at −40 C and fails the bench; ss_rclo errs 21.3 C (code 10). Open: the rest of sf's slope gap is the reference and the swing, not the ring (``crossings_slope`` in signoff/pending)
   * - SR11
     - Row 5's worst case at ss and ff is the 6:1 and 4:1 lock, not 5:1.
     - high
     - At each corner the bench finds the nearest integer ratio of 50 MHz from the trimmed code's frequency at the corner's temperature and runs the two codes either side of it (from the DAC's local step in the trim search's reads), with the trimmed code.
     - row ``ripple_shift``, ``code_worst`` and ``ratio`` printed at tt, ss, ff
     - ratios 5 / 6 / 4 at tt / ss / ff, worst codes 64 / 103 / 23 (the trimmed codes 64 / 105 / 23). Codes run sat at 0.9996 of 5:1 (tt, code 63), 0.9998 and 1.0027 of 6:1 (ss, 102 and 103), but at ff only 0.9871 and 0.9935 of 4:1 (codes 10 and 11: the 27 C step extrapolated 7 % down missed by about a code); no code showed a pull (shifts within 0.03 % of each other at each corner). Met as a row; the lock search at ff is coarse (open: refine it from the clean runs at the corner's temperature)
   * - SR12
     - A layout fault without its build leaves the GDS as drawn; a clean clone without a drawn layout fails DRC and LVS.
     - medium
     - The fault lives in signoff/ht_ring.toml with ``build = "make layout"`` and ``fails = "lvs"``; ``make test`` depends on ``make layout``, so a clean clone draws the GDS before ``signoff run``.
     - ``[[fault]]`` tests/faults/load_finger_short.patch (stage 1's outn load drawn one finger short), in CI
     - caught: ``faults`` PASS in signoff/ht_ring.toml (lvs fails in the patched copy); DRC 0, LVS match on a clean clone. Met
   * - SR13
     - The model's own row cannot catch a circuit fault: the model takes its parameters from the same faulted blocks.
     - medium
     - The circuit fault is caught by a row that reads against the committed nominal curve: ``[[fault]]`` tests/faults/model_iref_poly.patch (ht_iref's setting resistor on res_generic_po, Iref's slope 2953 → 2011 ppm/C) with ``fails = "spec:temp_error_0_100"``; its build regenerates nothing, so model/nominal_curve.csv stays the clean part's. The swing divider on another poly moved the error only about 4 C (the ratio follows the two resistors' difference; doc/failures.md).
     - signoff's faults check in CI; by hand at tt: tempsweep on the faulted copy 12.18 C (clean 0.16 C), the model bench there 0.62 % (the model follows the fault)
     - Caught (faults check, CI); ``model_error`` met at every corner (see the README)
   * - SR14
     - The slope follows the trim code and spreads σ 0.022 %/C over the CI's ten samples; four of them read more than 5 C off over 0 to 100 C.
     - high
     - The per-stage record (doc/stages.md, today's cells) named the replica stage, not the mirrors: its loads gave σ 0.0169 %/C and its tails 0.0093. The replica's load became 3 × 3 load units of 7.4 um² (W=1.84, L=4.03), the tail unit Mt W=1.2, L=16 under a wide lvt cascode, ht_rbamp's mirror 32 um² a side; the bias chain feeds the DAC from a copy of the core's degenerated branch (four mirror steps fewer). The frequency still goes as the tail current to about 0.7 (doc/trim_reach.md), not as a fixed power over the trim range.
     - stages bench (``make stages``, doc/stages.md, both records); row ``temp_error_0_100_mismatch`` in CI; ``make mismatch`` (SR18)
     - CI: the ten samples read 0.54 to 2.32 C over 0 to 100 C (was 0.82 to 10.50), the slope at 27 C 0.317 to 0.338 %/C (σ 0.0063, was 0.022). Met
   * - SR15
     - The replica's loads sit at the edge of saturation when cold (+6 mV against 50 mV at ss, −40 C, 1.57 V, code 64).
     - high
     - Loads of W/L 0.46 at 7.4 um², sized from the vbp window (sf, 125 C, code 127 just above ht_rbamp's floor); the replica's three-unit columns are judged as the ring's load. Not met at low codes: a wider window needs vbp's floor lower or a narrower trim range.
     - ``make oppoint``: ss and sf at −40 C, 1.57 V, and ss (passives high) and sf at 125 C, 1.62 V, codes 0, 64, 127 (doc/oppoint_*.txt)
     - margin −58 / +16 / +75 mV at ss and −84 / −9 / +52 mV at sf (codes 0 / 64 / 127; ss parts trim near code 98); vbp 76 mV over the floor at sf, 125 C, code 127. Open (``headroom_budget``). Row 2 still errs at −40 C: its per-stage split is in doc/failures.md (Row 2 at −40 C) and ``temp_error_full`` in signoff/pending
   * - SR16
     - The swing's coefficient follows the sheet resistance: ss_rclo errs 21.3 C over 0 to 100 C.
     - high
     - The cause at ss_rclo was the reference's core leaving saturation when hot, not the swing: the mirror units and cascodes resized (doc/failures.md, Third round: the bias chain). A swing diode fed from the trimmed current was tried and withdrawn (Iref's own coefficient falls with its current and a 1/R² swing cancelled it).
     - ``make crossings`` (doc/crossings.md), slope and error with the passives high and low
     - ``make crossings`` at e130f3f (1faf77c's cells): slope at 27 C 0.315 / 0.335 %/C at tt_rclo / tt_rchi (was 0.308 / 0.331), errors 1.15 / 0.83 C over 0 to 100 C; ss_rclo now trims at code 1 and errs 23.4 C, where the replica's load leaves triode when cold (SR15). Open (``crossings_slope``)
   * - SR17
     - The DAC's centre is not the spread's: sf_rchi reads 78.0 % untrimmed and stays 4.8 % low at code 127; fs_rclo trims at code 1.
     - medium
     - B = 128 kept, code 64 set to read 10 MHz at tt on the drawn ring; the arithmetic of reach against the largest step is in doc/trim_reach.md. With the frequency going as the current to about 0.7, 7 bits cannot both reach the crossings' spread and keep the largest step under 0.9 %.
     - trim bench in CI (reach at each corner, ten mismatch samples a corner); ``make crossings``
     - CI: reach 76.3..125.2 / 69.5..108.8 / 88.5..151.8 % at tt / ss / ff, untrimmed 101.3 / 89.8 / 120.8 % (samples 87.1..122.9 %), trimmed codes 61 / 98 / 23, residual at most 0.198 % over every sample. ``make crossings``: 79.2 % (sf_rchi) to 141.0 % (fs_rclo) untrimmed, both out of reach (5.15 % and 1.75 % left). Met at the configuration's corners; the crossings' reach stays open (``sr3_dac_reach``)
   * - SR18
     - Ten samples cannot bound the yield: one added instance moved the worst part from 9.00 to 10.50 C.
     - medium
     - ``make mismatch`` outside CI: the tempsweep at tt over 30 samples of seed 2 (doc/mismatch.md).
     - ``make mismatch``
     - ``make mismatch`` at e130f3f (1faf77c's cells), 30 parts: slope 0.3279 %/C, σ 0.0067; error at 0 C −0.01 ± 0.81 C, at 100 C +0.75 ± 1.34 C (mean and σ); mean ± 3σ within ±4.77 C, worst part 3.35 C, none beyond ±5 C. Met in this draw
   * - PD1
     - auto_pd falling 120 to 130 ps before a clk_ref edge with start high left the one-hot state machine with no state bit set (a transistor-level deck of the state flops' input cones at tt); busy and en then stayed high until rst_n.
     - high
     - auto_pd is a clk_ref-domain input like start (the flow times it with the same input delay), so the case is a setup violation. The state register keeps its binary encoding (no FSM extraction), and an unused code ends the conversion with done and fault high, so busy and en fall.
     - counter bench case ``state_upset``: the state forced from OPEN to an unused code mid-window; the flow's setup and hold rows
     - CI: the counter bench 0 failures (the case fails on the RTL without the recovery); flow 0 violations, slack 0.703 / 0.155 ns. Met
   * - PD2
     - auto_pd lowered 0.3 us before the edge that takes start: the counter skips the wake, the window opens 1.3 us after en rises, and the count at k = 4 reads 3 counts high at tt.
     - medium
     - None in the logic: the pins table states that auto_pd changes only while busy is low and that a start waits the wake time (10 us) after auto_pd falls.
     - datasheet, Pins and Use
     - Stated
   * - PD3
     - The wake time's comment gave 3.6 us of settling and more than 4 us of margin; the wake bench settles in 5.4 us at tt and 6.1 to 7.0 us at ff.
     - low
     - WAKE = 10, its comment quoting the worst corner; the margin is a row of its own.
     - row ``wake_margin`` (the wake bench, tt, ss, ff)
     - CI: margin 4.59 / 6.01 / 2.96 us at tt / ss / ff. Met
   * - PD4
     - ht_d2s's header XHd drops 26 mV at ff, 125 C, not the 10 mV its comment gave.
     - low
     - Comment corrected; the reviewer's transient at ss, −40 C, 1.62 V showed the pair's margin 237 mV (248 without the header) and the duty cycle unchanged (51.37 % against 51.38 %).
     - the reviewer's decks (block runs outside the repository); every row of the CI run
     - CI: every row met before is met, row 6 at 4.54 us (ss); rows 2 and the currents stay pending as before. Met
   * - Doc 1
     - A start over the first two clk_ref edges after rst_n is ignored; 5 ns reads run 0.39 % slow.
     - low
     - Pins and Use name the third edge; sources, the step.
     - datasheet, README
     - Stated
   * - Start-up hold
     - ff, high passives, 1.98 V, −40 C: s held XMSi on; the reference cycled at 1.45 MHz.
     - high
     - XMSd at four units' current.
     - signoff/bias_crossings.toml, 54 points
     - s ≤ 0.044 V. Met
   * - SR19
     - The loop bench left ht_rbamp's output unloaded: 60.3 degrees read, 17.4 real at ss.
     - high
     - Double injection; XM6 smaller, Cc 1.8 pF, snubber below crossover.
     - loop bench
     - 70.4 deg worst, CI of 13961f2. Met
