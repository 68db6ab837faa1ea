# Review table

The design review's findings (hortherm: design review of the architecture, DR1-DR10), each with the
test or run that shows its fix in this project and the result. Unless a line says otherwise, the
results are those of `make test` (`signoff run signoff/hortherm.toml`) on a clean clone at the
commit that closed the first-cut issue, RUN_LABEL; per-run figures are in that run's
`build/signoff/hortherm/spec/<bench>/<corner>/`. The second review's cases are in
`doc/design_review.rst`.

| finding | shown by | result |
|---|---|---|
| DR1 replica loop sign | loop bench: low-frequency sign of the return ratio (`lf_gain_codeN` > 0 is negative feedback; a margin ≤ 0 is printed otherwise) at codes 0, 64, 127; settle bench: `vrep_err_mv` after settling | DR1_RESULT |
| DR2 headroom at the 0.4 V swing | `make oppoint`: every device's Vds − Vdsat, the replica load's Vsg − \|Vt\| − Vsw and vbp against ht_rbamp's output range at ss, −40 C, 1.57 V, in `docs/oppoint_ss_1v57.txt` | DR2_RESULT |
| DR3 trim range | trim bench: `untrimmed_pct` and `code` at every corner and mismatch sample; a pinned code stops the search with an error (trim/trim.tcl); the trim tests' pinned-code case is not built yet (`trim_tests` in signoff/pending) | DR3_RESULT |
| DR4 C equivalent at the row's own slope | supply and ripple benches print `slope_pct`, the nominal curve's slope at the corner's temperature that they divide by | DR4_RESULT |
| DR5 injection lock | ripple bench: windows of about 40 us, frequency from interpolated crossings, codes ±1 and ±2 and a second ripple phase at tt, worst taken; per-case figures in its bench.log. The lock-range make target is not built yet (`lock_range` in signoff/pending) | DR5_RESULT |
| DR6 stopped ring | stopped bench (whole circuit, vbn held at ground): rows `stopped_ring_fault` and `stopped_ring_done`; the counter bench and reset test come later | DR6_RESULT |
| DR7 counter power | power bench: `i_counter_ua` (the counter on its own supply source) beside `p_active_uw` | DR7_RESULT |
| DR8 CI time | benches read the frequency from edge times over 32 cycles after a 1.5 us settle from the operating point; `docs/cpu.md` gives each bench's minutes | DR8_RESULT |
| DR9 slope and its spread | tempsweep bench: `slope_27_pct` at every corner and mismatch sample; the setting NMOS and its bin are named in ht_iref's header (nfet_01v8 W=0.5 L=12, bin 41) | DR9_RESULT |
| DR10 mismatch in the slope | row `temp_error_0_100_mismatch`: tempsweep over ten fixed-seed samples at tt | DR10_RESULT |
