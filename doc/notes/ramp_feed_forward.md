# Ramp feed-forward and the ramp back

A ramp step moves the integrator by the change that the settled words of earlier steps predict, so the DCO lands near the new frequency at once and the loop only closes the rest.

## Failure

A cold lock at N = 16, a ramp to 8 and back to 16 gave output periods far below the ramp row's 97 %: 96.70 % with the committed tt parameters at 10 us a step, and 92.88 % and 91.67 % with the blocks bench's fitted ss and ff parameters (model, the case code of dbab55d on the logic of d7ad21a). Every miss came at the last step back to 16, and at ff also a SLEW write (96.06 %) and GAIN writes (96.81 %) during a ramp.

## Cause

- The ramp filter stored each N's settled code as the loop filter's linear code, the sum of the roll-up table below the band plus fine. A learned up step moves that sum, so a code stored before a roll was learned no longer meant the same frequency. The code stored for 16 at the cold lock had moved by 192 LSB when the ramp came back.
- Lock qualifies at the target only, so only 8 and 16 ever stored a code. The steps between took the default size, which assumed a 0.1 % LSB and so gave 45 to 55 % of the step. Rolls then came while the integrator was still closing the rest, and the table learned that leftover as band step (81 to 129 LSB against about 165 at ss).

## Fix

- Each N keeps its word as band and state. A step to a stored word crosses the boundaries between the present band and the word's band with the present table of its direction (up entries going up, down entries going down), which is what the integrator's own rolls subtract or add, so it lands on the stored word however the table was learned in between. The table's sums below each band are registers that the loop filter sweeps again after every change, and a due step waits for them.
- A word is stored at the end of the first full lock window after a step (the lock detector's settled pulse), as well as while locked, so every N that a ramp passes and settles on keeps one.
- A roll between a ramp step and the next full lock window is not learned, because the walk after it holds the rest of the step.
- Without a stored word, a step between N and N + 1 takes ln((N + 1)/N) over the fine LSB fitted at tt, 0.049 % of f (0.046 % at ss, 0.052 % at ff). At ff the step then overshoots by about 5 %, 0.6 % of f at 8 to 9.

A roll during a ramp that is never learned costs the error of the table entry it used. The corner whose steps lie furthest from SHIFT (161) is ff, where the fitted DCO table puts the roll-up steps at 158 to 175 LSB and the roll-down steps at 145 to 164 LSB, so an unlearned roll lands up to 16 LSB (0.85 % of f) off and the loop walks it off afterwards. No such roll came below 99.2 % in the cases below.

## Figures

Model, every case of the blocks bench run from the parameter files of the fits in the clean-clone check of 77cd6e3 (tt, ss, ff) and from model/params_tt.txt (committed), on the logic that carries this note. Shortest output period as a share of the settled period at the step's higher frequency, and lock after the last step:

| case | committed | tt | ss | ff |
|---|---|---|---|---|
| case_ramp (8 to 16 and back, 1 us a step) | 99.70 % | 99.69 % | 99.41 % | 99.31 % |
| case_ramp_back_1us (cold lock at 16, to 8 and back) | 99.52 % | 99.58 % | 99.54 % | 99.31 % |
| case_ramp_back_10us | 99.55 % | 99.50 % | 99.54 % | 99.31 % |
| case_ramp_reversal | 99.71 % | 99.64 % | 99.59 % | 99.67 % |
| case_ramp_slew_write | 99.52 % | 99.55 % | 99.54 % | 99.67 % |
| case_ramp_gain_write | 99.56 % | 99.57 % | 99.52 % | 99.29 % |

Every other model case passed at all four parameter sets. The figures of the CI check are in the README.
