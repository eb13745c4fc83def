# De-emphasis sweep at tt

The lane (schematic) carries PRBS7 through the channel with both aggressors switching, and 64 bits are compared at each setting. A run of this length proves no low error rate.

| setting | nominal (dB) | bits | errors | eye height (mVppd) | eye width (UI) | latency (UI) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 0 | 0.00 | 64 | 0 | 507 | 0.846 | 16 | 802 |
| 4 | -1.16 | 64 | 0 | 534 | 0.879 | 16 | 805 |
| 6 | -1.80 | 64 | 0 | 538 | 0.887 | 16 | 833 |
| 8 | -2.50 | 64 | 0 | 554 | 0.892 | 16 | 823 |
| 10 | -3.25 | 64 | 0 | 544 | 0.878 | 16 | 822 |
| 12 | -4.08 | 64 | 0 | 518 | 0.860 | 16 | 811 |
| 16 | -6.02 | 64 | 0 | 444 | 0.828 | 16 | 813 |

The largest error-free eye is 554 mVppd at setting 8.
