# Crossing runs

The five sign-off corners put the slow process at 0.9 V and the fast process at 1.32 V, with the passives on the same side as the transistors. The specification's ranges also allow the crossings of those, and each block's shortest bench is run once at each of them outside CI. benches/crossings.toml includes signoff/edequa.toml and adds four corners, and `make crossing_runs` runs the benches there with nominal devices. It is kept out of signoff/ so that CI does not run it.

| Corner | Process | Supply | Temperature | Passives (res, cap, hbt) |
|---|---|---:|---:|---|
| ss_cold_1v32 | ss | 1.32 V | -20 C | wcs |
| ff_hot_0v9 | ff | 0.9 V | 85 C | bcs |
| ss_cold_fast_passives | ss | 0.9 V | -20 C | bcs |
| ff_hot_slow_passives | ff | 1.32 V | 85 C | wcs |

| Block | Bench |
|---|---|
| bias_dac, with the whole IP | trim (all 16 codes, settled best code) |
| ring_core | quadrature (trim search, phases and enable drop) |
| ring stage and latch | snm |
| phase_buffer | phase_buffer |

The self-test logic runs in the self-test bench, the ring with the logic in d_cosim, on the extracted core.

## Results

One run of `make crossing_runs` (`signoff sim benches/crossings.toml phase_buffer snm quadrature trim --corner ... --samples 0`) on commit c7390b7, schematic, 716 CPU s on one core.

| Figure | ss_cold_1v32 | ff_hot_0v9 | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---:|---:|---:|---:|
| trim code | 5 | 2 | 11 | 5 |
| trim.freq_error_pct | 0.069 | 0.842 | 0.337 | 0.610 |
| trim.largest_step_pct | 6.38 | 5.55 | 5.00 | 7.55 |
| trim.f15_over_f0 | 1.887 | 1.623 | 1.520 | 2.069 |
| trim.power_uw | 634.6 | 311.0 | 249.7 | 864.2 |
| quadrature searched code | 7 | 2 | 14 | 5 |
| quadrature.error_deg | 0.177 | 0.056 | 0.111 | 0.054 |
| quadrature.enable_drop_mv | 13.04 | 11.66 | 16.35 | 12.11 |
| snm.margin_mv | 242.53 | 71.67 | 39.10 | 246.28 |
| phase_buffer.delay_rise_ps | 118.7 | 158.4 | 276.7 | 79.4 |

Every block works at every crossing:
- Some trim code gives 500 MHz within 5%, between codes 2 and 11, inside the range of 0 to 15.
- The ring runs in quadrature with a nominal error under 0.2 deg, and the enable drop stays under 20 mV.
- The SNM margin stays positive. The smallest is 39.1 mV at ss_cold with fast passives, the same as at ss_cold itself, because the SNM stage uses no kit resistor, capacitor or bipolar device.
- The phase buffer delay lies between the fast and slow corners' values.

Two outcomes need a note:
- The power row is specified at typical alone, and `--corner` applied it to every crossing, so signoff printed it as missed at ff_hot_slow_passives (864.2 uW) and ss_cold_1v32 (634.6 uW). The same figure is 866.2 uW at the sign-off corner ff_hot. Neither is a miss of the specification.
- The ring benches' trim search lands above the trim bench's code at ss_cold_1v32 (7 against 5, the ring at 529 MHz in the quadrature run) and at ss_cold_fast_passives (14 against 11), as at ss_cold (doc/trim.md). The quadrature error there is still 0.18 deg or less.

## Self-test at the crossings

The self-test bench ran once at each crossing with the guard off, on commit ddb8a61 with the drawn core of the third layout, extracted (`signoff sim benches/crossings.toml selftest --corner ss_cold_1v32,ss_cold_fast_passives --samples 0 --at guard_steps=0 --at temp=-20`, and the same for ff_hot_0v9 and ff_hot_slow_passives with temp=85). The temperature is given so that the guarded row's 27 C is not run as well. Each run took about 840 CPU s, 700 of them in d_cosim.

| Figure | ss_cold_1v32 | ff_hot_0v9 | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---:|---:|---:|---:|
| searched code | 6 | 3 | 15 | 5 |
| ring at that code, settled | 502.8 MHz | 510.4 MHz | 489.6 MHz | 493.3 MHz |
| count (95 to 105) | 100 | 102 | 98 | 99 |
| clock during the count | 503.1 MHz | 510.7 MHz | 490.0 MHz | 493.4 MHz |
| st_done | 1130 ns | 1130 ns | 1130 ns | 1130 ns |
| st_pass | 1 | 1 | 1 | 1 |

The logic counts the ring exactly to one at every crossing, and every count lies in the pass window. At ss_cold with fast passives the ring needs the top code, as at ss_cold itself.
