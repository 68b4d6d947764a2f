# model_sqnr, attempt 1: eight input bins fixed by rule

The row asks for at least 85 dB of SQNR at -6 dBFS from the model with ideal parameters (2^18
samples, Blackman-Harris window, noise power averaged over eight input bins).

## What was tried

model_ideal runs the ideal loop at eight input bins chosen by rule before the first run: the first
prime past the middle of each eighth of the band (bins 67, 193, 331, 449, 577, 709, 839 and 967 of
2^18 samples, band edge at bin 1024). Signal and noise powers are averaged over the eight records and
the ratio is taken once.

## Run and figure

- Whole sign-off of commit 6b8b522 (model_ideal, no corners): 84.76 dB, 83.37 to 85.65 dB a bin.
- Every whole sign-off since gives the same figure (84.758 dB on commit 726455d), because the loop
  and its seed are fixed.

## Result

Missed by 0.24 dB. The spread from bin to bin (2.3 dB) is ten times the miss, so the figure depends on
which eight bins are taken.
