# Review table

The design review's findings (hortherm: design review of the architecture, DR1-DR10), each with the
test or run that shows its fix in this project and the result. Unless a line says otherwise, the
results are those of `make test` (`signoff run signoff/hortherm.toml`) on a clean clone at the
commit that closed the first-cut issue, 2026-12-23, 8 cores; per-run figures are in that run's
`build/signoff/hortherm/spec/<bench>/<corner>/`. The second review's cases are in
`doc/design_review.rst`.

| finding | shown by | result |
|---|---|---|
| DR1 replica loop sign | loop bench: low-frequency sign of the return ratio (`lf_gain_codeN` > 0 is negative feedback; a margin ≤ 0 is printed otherwise) at codes 0, 64, 127; settle bench: `vrep_err_mv` after settling | negative feedback at every corner and code: `lf_gain` 116..191 (tt), 551..1265 (ss), 24..73 (ff); margins 86.0 / 75.2 / 95.0 deg worst at tt / ss / ff. `vrep_err_mv` 3.1 mV at ss after settling (the OTA's offset). Met |
| DR2 headroom at the 0.4 V swing | `make oppoint`: every device's Vds − Vdsat, the replica load's Vsg − \|Vt\| − Vsw and vbp against ht_rbamp's output range at ss, −40 C, 1.57 V, codes 64 and 127, in `docs/oppoint_ss_1v57.txt` (run at the closing commit) | vbp 0.685 V above the follower's floor and 0.309 V below its top (code 64): met. Open: the ring's and DAC's tail devices Mt keep only 42 mV at code 127 (rule 50 mV); the replica load's Vsg − \|Vt\| − Vsw is −7 mV at code 64 (+59 mV at code 127), so the load leaves triode at the low level at low tail current; ht_tdac's slew-helper sense device XKN2 sits in triode (−67 mV), as its designer intended for a device that is off in operation |
| DR3 trim range | trim bench: `untrimmed_pct` and `code` at every corner and mismatch sample; a pinned code stops the search with an error (trim/trim.tcl); the trim tests' pinned-code case is not built yet (`trim_tests` in signoff/pending) | untrimmed 100.0 / 81.9 / 128.6 % at tt / ss / ff, codes 64 / 116 / 16; mismatch samples 82..140 %, six of thirty out of the DAC's reach: row `trim_residual_mismatch` open. The search stops on a pinned code with an error naming the readout (seen on those samples) |
| DR4 C equivalent at the row's own slope | supply and ripple benches print `slope_pct`, the nominal curve's slope at the corner's temperature that they divide by | supply `slope_pct` 0.223 / 0.263 / 0.203 %/C at tt / ss / ff (the curve's slope at 27, −40 and 125 C); ripple prints the same |
| DR5 injection lock | ripple bench: windows of about 40 us, frequency from interpolated crossings, codes ±1 and ±2 and a second ripple phase at tt, worst taken; per-case figures in its bench.log. The lock-range make target is not built yet (`lock_range` in signoff/pending) | tt: shift 0.23 C at the trimmed code 64, 2.0 / 2.25 C at codes 63 / 62 and 1.43 C at 65, 0.06 C with the second phase: the lock's edge is the worst case, as the finding said; ss 1.05 C, ff 2.03 C. Row 5 open; lock-range sweep not built |
| DR6 stopped ring | stopped bench (whole circuit, vbn held at ground): rows `stopped_ring_fault` and `stopped_ring_done`; the counter bench and reset test come later | not shown: in ngspice the stopped-ring run ended with fault and done low at 31.8 us (rows open), and the whole-circuit run miscounted too (system_count open); the RTL raises both in Icarus (the counter's logic, no bench in the project yet). The transistor-level counter is the open question, see docs/failures.md |
| DR7 counter power | power bench: `i_counter_ua` (the counter on its own supply source) beside `p_active_uw` | `i_counter_ua` 1.72 uA of `p_active_uw` 67.2 uW at tt (analog 35.6 uA): the counter is inside its 3 uA share. Met |
| DR8 CI time | benches read the frequency from edge times over 32 cycles after a 1.5 us settle from the operating point; `docs/cpu.md` gives each bench's minutes | CI (`.ci/run`, clean clone of 1e68edb, 8 cores): 51 minutes of wall time, 298 CPU-minutes (docs/cpu.md), against the aim of 30 and the 120 that 2 cores would need to stay under: open; the counter's transistor-level runs (system, stopped, power, about 30 CPU-minutes each) and the ripple bench's 40 us windows are the largest |
| DR9 slope and its spread | tempsweep bench: `slope_27_pct` at every corner and mismatch sample; the setting NMOS and its bin are named in ht_iref's header (nfet_01v8 W=0.5 L=12, bin 41) | `slope_27_pct` 0.224 / 0.211 / 0.239 %/C at tt / ss / ff (−6 % / +7 % of nominal against the budget's ±3 %); mismatch samples 0.139..0.226 %/C. Open (rows 1, 2) |
| DR10 mismatch in the slope | row `temp_error_0_100_mismatch`: tempsweep over ten fixed-seed samples at tt | worst 23.9 C, five of ten samples read below the curve at −40 C: open |
