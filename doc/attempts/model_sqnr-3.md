# model_sqnr, attempt 3: more input bins, and the ideal loop's own value

## What was tried

The estimate was repeated over 34 input bins spread over the band (every fifth prime from 11 to
1013, 2^18 samples each) to see whether the eight-bin figure is low by chance.

## Runs and figures

- The model of commit 3f8356e, outside CI on 2026-12-25: 85.09 dB on average over the 34 bins,
  84.07 to 85.89 dB a bin.
- Random sets of eight of those 34 bins fall under 85 dB in about a quarter of the cases.

## Analysis of the ideal loop

- The model's ideal loop (feed-forward MOD2 with extra input feed-in, k1 = 0.25, k2 = 0.4, one-bit
  quantizer) gives the same bitstream as an independent one-bit MOD2 in error-feedback form
  (y[n] = u[n] - 2 e[n-1] + e[n-2], v[n] = sgn(y[n]), e[n] = v[n] - y[n]) in every sample after its
  fourth (bin 193, 2^18 samples: the two differ in samples 0 to 3 only, where the start states differ).
- That loop gives 85.07 dB at 0.5 FS averaged over 64 input bins drawn at random over the band
  (seed 7) with 2^20 samples each, with a standard error of 0.04 dB and 83.8 to 86.0 dB a bin
  (outside CI, 2026-12-25). An earlier run of the same check gave 85.0 dB with a standard error of
  0.05 dB.
- So the row's limit equals the loop's own value within the estimate's scatter. An eight-bin estimate
  lands on either side of it, and model_ideal's fixed bins land 0.24 dB under it.

## Result

Out of reach by analysis. The specification fixes the NTF, (1 - z^-1)^2, and the one-bit quantizer,
and no choice of coefficients changes an ideal bitstream, so no design change moves this figure.
The bins stay as first chosen, and the row stands printed as unmet with its best figure, 84.76 dB.
