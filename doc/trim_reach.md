# Trim reach against the largest step

The DAC sets each stage's tail current to I = I_u · (B + code), with B = 128 always-on units and a
7-bit code. The trim search at 27 C picks the code whose frequency lies nearest 10 MHz, and the part
is accepted when that frequency lies within ±0.5 % (row 3). Two figures bound the choice of B: the
reach, the span of untrimmed frequencies that some code brings to 10 MHz, and the largest step, the
frequency change of one code at code 0, of which the search can leave half.

## The ring's response to the code

The ring's frequency does not go as its tail current. Over the trim range it goes as I^γ with γ near
0.7, because the load's channel charge, part of the node capacitance, grows with the current. From
the trim bench's reads at codes 0, 64 and 127 (CI run of commit e130f3f, extracted ring):

| corner | f(0) / f(64) | f(127) / f(64) | γ, codes 0 to 64 | γ, codes 64 to 127 |
|---|---|---|---|---|
| tt | 0.753 | 1.236 | 0.70 | 0.75 |
| ss | 0.773 | 1.212 | 0.63 | 0.68 |
| ff | 0.733 | 1.257 | 0.77 | 0.81 |

With a current ratio of (B + 127) / B = 1.99 across the codes, the frequency spans only about
1.64 : 1.

## Reach

A part whose untrimmed frequency at code 64 is u (as a fraction of 10 MHz) trims when
u · f(0)/f(64) ≤ 1 ≤ u · f(127)/f(64):

| corner | reach, u | untrimmed u of the part | margin to the nearer edge | trimmed code |
|---|---|---|---|---|
| tt | 0.809 to 1.327 | 1.013 | 25 % (low edge) | 61 |
| ss | 0.825 to 1.293 | 0.898 | 8.8 % (low edge) | 98 |
| ff | 0.796 to 1.364 | 1.208 | 12.9 % (high edge) | 23 |

The ten mismatch samples of each corner read 98.3 to 102.9 % (tt), 87.1 to 91.2 % (ss) and 117.5 to
122.9 % (ff) untrimmed, so the smallest margin over them is 5.6 % at ss. The reach's centre,
√(0.809 · 1.327) = 1.036 at tt, lies within 1 % of the corners' own centre, √(0.898 · 1.208) = 1.042,
so code 64 sits where the spread of the configuration's corners needs it.

## Largest step

One code changes the frequency by about γ / (B + code), largest at code 0: 0.70 / 128 = 0.55 %. The
search takes the nearer of two neighbouring codes, so it leaves at most half a step, 0.27 %, plus the
readout's own resolution at k = 8 (one count in 2560, 0.04 %): 0.31 % against the 0.5 % of row 3.
The CI run's worst residual over the 33 trimmed parts is 0.198 %.

## Choosing B

A smaller B widens the reach and coarsens the step. With γ ≈ 0.72, the frequency span is
((B + 127) / B)^0.72 and the largest step 0.72 / B. Keeping the residual under 0.5 % with the 0.04 %
readout needs a step of at most 0.92 %, so B ≥ 78, where the span is 2.0 : 1 and a part at code 0
could be left at the limit. B = 128 keeps a 0.55 % step and spans 1.64 : 1, which covers the
configuration's corners and their mismatch with margin but not the whole span of the crossings:
`make crossings` (commit e130f3f, doc/crossings.md) reads 79.2 % (sf_rchi) to 141.0 % (fs_rclo)
untrimmed, 1.78 : 1, and leaves sf_rchi 5.15 % low at code 127 and fs_rclo 1.75 % high at code 0. Both cannot hold with 7 bits; a wider range needs an eighth bit or a ring whose
frequency follows its current more closely.
