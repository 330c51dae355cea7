# Monte Carlo

This file is written by measure/monte_carlo.py from `signoff sim signoff/edequa.toml snm --corner ss_cold,ss_hot --samples 200` on commit 5869716 (its SNM stage, deck and measure equal those of 2bec351), schematic. The summary was written with `python3 -m measure.monte_carlo ... --benches snm`. It holds 200 mismatch samples
per corner of the SNM bench at ss_cold and ss_hot. Worst is the largest quadrature error
and the smallest margin or SNM. Sigma is the sample standard deviation.

| Figure | Corner | Samples | Mean | Sigma | Worst | Unit |
|---|---|---:|---:|---:|---:|---|
| snm.margin_mv | ss_cold | 200 | 32.400 | 7.358 | 13.540 | mV |
| snm.margin_mv | ss_hot | 200 | 32.109 | 6.213 | 16.950 | mV |
| snm.rsnm_h_mv | ss_cold | 200 | -900.000 | 0.000 | -900.000 | mV |
| snm.rsnm_h_mv | ss_hot | 200 | -900.000 | 0.000 | -900.000 | mV |
| snm.rsnm_l_mv | ss_cold | 200 | 32.400 | 7.358 | 13.540 | mV |
| snm.rsnm_l_mv | ss_hot | 200 | 32.109 | 6.213 | 16.950 | mV |
| snm.wsnm_mv | ss_cold | 200 | 900.000 | 0.000 | 900.000 | mV |
| snm.wsnm_mv | ss_hot | 200 | 900.000 | 0.000 | 900.000 | mV |

The quadrature bench was not part of this run, so no histogram was drawn.

## Findings

- Every one of the 400 samples keeps a positive margin: the worst is 13.5 mV at ss_cold (sample 40).
- At 200 samples the margin's sigma over mean is 0.227 at ss_cold and 0.194 at ss_hot. The specification's row judges 30 samples and reads 0.182 there, so the five-sigma aim is not met at ss_cold once more samples are drawn. This stands on signoff/pending.
- RSNM(H) and WSNM sit at the scan's rails in every sample, so the margin is RSNM(L) throughout.

## Quadrature

The 200 quadrature samples at ss_cold and ss_hot, on the drawn core, are in doc/monte_carlo_quadrature.md with their histogram.
