# model_sqnr, attempt 2: the start-up transient left out

## What was tried

The ideal loop starts with both integrators empty, and its first samples are not yet in the steady
state that the spectrum is meant to show. The same eight bins as in attempt 1 were run for
2^18 + 8192 samples, and the first 8192 samples were dropped before the window and the transform,
so that each record holds 2^18 samples of the settled loop.

## Run and figure

- The model of commit 3f8356e (model/loop.py and model/spectrum.py, the estimator of model_ideal),
  run outside CI on 2026-12-25: 84.84 dB over the eight bins. The first record of this attempt gave
  the same figure.

## Result

Missed by 0.16 dB. The start-up transient accounts for 0.08 dB, so it does not explain the miss.
model_ideal keeps its whole record.
