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

One run of `make crossing_runs` (`signoff sim benches/crossings.toml phase_buffer snm quadrature trim --corner ... --samples 0 -j 2`) on commit 839ebda, ring_core drawn and extracted (third layout), the other blocks on their schematics, 1,377 CPU s on two cores.

| Figure | ss_cold_1v32 | ff_hot_0v9 | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---:|---:|---:|---:|
| trim code | 6 | 3 | 15 | 5 |
| trim.freq_error_pct | 0.585 | 2.09 | 2.065 | 1.334 |
| trim.largest_step_pct | 6.44 | 5.57 | 4.72 | 7.51 |
| trim.f15_over_f0 | 1.905 | 1.601 | 1.459 | 2.071 |
| trim.power_uw | 683.3 | 323.5 | 271.0 | 861.1 |
| quadrature searched code | 7 | 3 | 15 | 5 |
| quadrature.error_deg | 0.249 | 0.131 | 0.182 | 0.136 |
| quadrature.enable_drop_mv | 13.79 | 12.82 | 16.89 | 12.78 |
| snm.margin_mv | 231.51 | 65.42 | 35.11 | 236.73 |
| phase_buffer.delay_rise_ps | 140.9 | 190.2 | 336.9 | 84.4 |

Every block works at every crossing:
- Some trim code gives 500 MHz within 5% (2.09% at most), between codes 3 and 15, inside the range of 0 to 15. At ss_cold with fast passives, as at ss_cold, the ring needs the top code and runs 2.07% slow there.
- The ring runs in quadrature with a nominal error of 0.25 deg or less, and the enable drop stays under 20 mV.
- The SNM margin stays positive. The smallest is 35.1 mV at ss_cold with fast passives, the same as at ss_cold itself, because the SNM stage uses no kit resistor, capacitor or bipolar device.
- The phase buffer delay lies between the fast and slow corners' values.

Two outcomes need a note:
- Rows specified at one corner or supply alone were applied by `--corner` to every crossing, so signoff printed the power row as missed at ff_hot_slow_passives (861.1 uW) and ss_cold_1v32 (683.3 uW), and some SNM step rows as missed at crossings outside their own corners. None of these is a miss of the specification.
- The quadrature bench's search lands one code above the trim bench's at ss_cold_1v32 (7 against 6), where its short runs read the ring slow (doc/trim.md). The quadrature error there is 0.25 deg.

The earlier run of commit c7390b7, on the schematic with its wire estimate, gave the same picture with codes 5, 2, 11 and 5.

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
