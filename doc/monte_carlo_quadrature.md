# Monte Carlo

This file is written by measure/monte_carlo.py from `make monte_carlo MC_SAMPLES=200 MC_BENCHES='quadrature' MC_DOC=doc/monte_carlo_quadrature.md` on 64ed157-dirty, extracted layout. Its quadrature runs were made on commit ddb8a61, whose cells, layout, quadrature deck and measure equal those of 64ed157; the uncommitted edits were in the guard bench, which this run does not use. It holds 200 mismatch samples
per corner of the quadrature bench at ss_cold and ss_hot. Worst is the largest quadrature error
and the smallest margin or SNM. Sigma is the sample standard deviation.

| Figure | Corner | Samples | Mean | Sigma | Worst | Unit |
|---|---|---:|---:|---:|---:|---|
| quadrature.error_deg | ss_cold | 200 | 2.090 | 1.009 | 5.133 | deg |
| quadrature.error_deg | ss_hot | 200 | 1.792 | 0.908 | 4.799 | deg |

The histogram of the quadrature error is in quadrature_mc.png.

## Findings

- 34 of the 200 samples at ss_cold and 20 of the 200 at ss_hot exceed the specification's 3 deg. The row judges 12 samples a corner, and its worst at ss_cold is 3.288 deg (samples 1 to 12 here are the row's samples).
- The sigma of 1.01 deg at ss_cold is above the 0.83 deg that the architecture's budget of 2.5 deg at three sigma allows, so the miss is not one of sampling. The quadrature error stands on signoff/pending with its three recorded attempts (doc/failures/quadrature-mismatch.md).
- The enable drop of the same runs stays under 20 mV in every sample, at most 17.7 mV at ss_cold and 18.7 mV at ss_hot.
