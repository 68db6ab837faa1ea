# Model linearity over the trim code

The real-number model's frequency at 27 C and each corner's supply over codes 0..127 (`make model-linearity`),
from the PARAMS of a model bench run at each corner; 2026-12-24, commit 74ca19e.

| corner | vdd (V) | f code 0 (MHz) | f code 64 (MHz) | f code 127 (MHz) | step per code, % of f(64) | worst deviation from the line 0..127 |
|---|---|---|---|---|---|---|
| tt | 1.80 | 7.325 | 9.985 | 12.602 | 0.4161..0.4161 | 1.74e-07 steps (7.26e-08 %) |
| ss | 1.62 | 6.470 | 8.607 | 10.710 | 0.3879..0.3879 | 2.02e-07 steps (7.85e-08 %) |
| ff | 1.98 | 8.746 | 12.189 | 15.579 | 0.4413..0.4413 | 1.57e-07 steps (6.92e-08 %) |
