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

## Trim range: the slow corner cannot be trimmed
- Seen: trim bench at ss: untrimmed 77.3 % of 10 MHz, and code 127 reaches only 97.4 %, so the search
  stops with "best code 127 reads 2494, −2.58 %" (finding DR3); ff reads 134.1 % untrimmed.
- Cause: MIM node capacitors (±11.5 % at the cap corners) chosen for their supply and ripple
  rejection, on top of the reference's ×0.88 / ×1.22 and the swing's spread; the ring's frequency
  follows the tail current as about I^0.85, so the DAC's ±33 % of current gives ±28 % of frequency.
- Open: `hortherm:spec:trim_residual` and the rows that trim first at ss.

## Temperature slope about half the plan's
- Seen: nominal curve (`make curve`): +0.19 %/C at 27 C against the plan's ~0.4 %/C.
- Cause: the reference gives +0.32 %/C (the kit's weak-inversion beta multiplier gives only
  +0.20 %/C, so the pair runs at Vgs − Vt ≈ 0.3 V), and the ring's own coefficient at fixed tail
  current and swing is −0.11 %/C (its outputs settle to 0.34 of the 0.40 V swing, and the triode
  load's shape moves with temperature).
- Open: a low slope turns every % of error into more C; tracked under the temperature, supply and
  ripple rows.

## Bias chain settles slowly after power-up
- Seen: ht_iref 15 us to 1 % after a 1 us ramp (about 6 pF of PMOS gate on 0.5 uA branches),
  ht_tdac 4.6 us (20 pF of unit gates on its 1 uA input); a whole-core run at tt read 9.23 MHz
  10 to 14 us after power-up against 9.87 MHz settled.
- Open: `hortherm:spec:settle_time`.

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
