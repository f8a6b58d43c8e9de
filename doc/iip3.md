# Two-tone intercept

We measure the input third-order intercept of the whole circuit at 400 MHz with two tones at 400 and
410 MHz. The bench `iip3` drives the pad through the 50 ohm source and the 1 uF block, with the drawn core
from its reduced resistance and capacitance extraction and the bias generator, trim DAC, injector and
detector from their schematics. The figures below are therefore from the extracted layout of the core.

## Method

- The code is the least-noise code of the `.noise` sweep of the CG transistor, as in the `system` bench.
- The controls are those after done: the CS gate on its hold element, detector and injector off, and the
  half DAC unit on.
- Two transients run at -35 and -30 dBm of available power for each tone, with a fixed step of 2 ps.
  The first 100 ns are left to settle, and the Fourier sum runs over the next 100 ns, whole periods of the
  10 MHz spacing, so both tones and both third-order products (390 and 420 MHz) are orthogonal in it.
- The fundamental is the mean in dB of the two tones at the differential output, and the third-order
  level is the larger of the two products. The intercept is extrapolated from the lower power, and the
  slope is the growth of the third-order level against the fundamental's between the two powers.

## Result

| Figure | Value |
|---|---|
| IIP3 at 400 MHz, input-referred at the source | 11.6 dBm |
| Slope of the third-order products | 2.98 dB/dB |
| Code | 23 |
| Gain, pad to differential output | 19.2 dB |
| Fundamental and third-order level at -35 dBm | -25.8 dBV, -118.9 dBV |
| Fundamental and third-order level at -30 dBm | -20.8 dBV, -104.1 dBV |

The limit is at least -10 dBm at tt (a stretch row). These figures are from `make iip3` on 2026-12-25 at commit c84f108, at tt without mismatch.
