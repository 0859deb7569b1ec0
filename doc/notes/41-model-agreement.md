# Model agreement on the phase step

## Seen

The model and the transistors disagree by 83.3 % on the phase step at tt (kick 15.3 %), loop bench
on the schematic before the changes below. The transistors answer the step harder and settle faster:
after the step cycle the errors are 18.8, 38.8, 29.2, 12.8 and 5.2 ps against the model's 14.4,
23.6, 17.4, 11.2 and 7.1 ps (run 3 below).

## Cause

Not found. The model's decay ratio on the step is about 0.64 and the transistors' about 0.4, so the
loop's gain A B on transistors is larger than the model's, or the share moves more charge for a
level far from VCTRL than the share bench's 0.1 V steps give.

## Attempts

Runs 1 and 2 are `signoff sim signoff/moltap.toml loop --corner tt` on the schematic at 400 MHz,
before and after the changes. Runs 3 to 5 change one input of run 2's model and recompute its
response against run 2's own transistor errors and sampler waveforms, with a scratch script that
calls the bench's agreement function; the script is not part of the project.

| run | model | step (%) | kick (%) |
|---|---|---|---|
| 1 | rails 0 and VDD, share instant estimated (hold plus 50 ps), agreement over 19 cycles | 83.3 | 15.3 |
| 2 | measured held table over +-206 ps, share instant measured with SHARE_EN on (485 ps after TAP0), TAP0's two pre-stages, finals per phase from the 16 locked cycles before the stimulus, 20 cycles after the step cycle, first phase from the transistors | 80.9 | 41.6 |
| 3 | run 2 without the pre-stages | 95.3 | 29.5 |
| 4 | run 2 with the straight held line between the rails in place of the table | 51.5 | 37.9 |
| 5 | run 2 with the share at the TAP0 edge (f_old 0) | 91.7 | 39.7 |

The bench keeps run 2's model, whose inputs are all measured; the row stays unmet at 80.9 %. The
held table reads the level 20 ps before the share opens and ends at +628 mV and -692 mV about V*,
so at the step cycle (-156 ps) the table gives a smaller level than the clipped straight line,
and the transistors answer harder than either.
