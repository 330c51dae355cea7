# Monte Carlo

This file is written by measure/monte_carlo.py from `make monte_carlo MC_SAMPLES=4` on c7390b7-dirty, schematic. It holds 4 mismatch samples
per corner of the quadrature and SNM benches at ss_cold and ss_hot. Worst is the largest quadrature error
and the smallest margin or SNM. Sigma is the sample standard deviation.

| Figure | Corner | Samples | Mean | Sigma | Worst | Unit |
|---|---|---:|---:|---:|---:|---|
| quadrature.error_deg | ss_cold | 4 | 3.910 | 2.519 | 7.130 | deg |
| quadrature.error_deg | ss_hot | 4 | 3.501 | 2.098 | 6.028 | deg |
| snm.margin_mv | ss_cold | 4 | 39.130 | 8.557 | 32.280 | mV |
| snm.margin_mv | ss_hot | 4 | 38.865 | 5.961 | 33.530 | mV |
| snm.rsnm_h_mv | ss_cold | 4 | -900.000 | 0.000 | -900.000 | mV |
| snm.rsnm_h_mv | ss_hot | 4 | -900.000 | 0.000 | -900.000 | mV |
| snm.rsnm_l_mv | ss_cold | 4 | 39.130 | 8.557 | 32.280 | mV |
| snm.rsnm_l_mv | ss_hot | 4 | 38.865 | 5.961 | 33.530 | mV |
| snm.wsnm_mv | ss_cold | 4 | 900.000 | 0.000 | 900.000 | mV |
| snm.wsnm_mv | ss_hot | 4 | 900.000 | 0.000 | 900.000 | mV |

The histogram of the quadrature error is in quadrature_mc.png.
