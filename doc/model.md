# Model

The Python model (model/edequa_model.py) gives the ring frequency at any corner and trim code, the quadrature error from mismatch and the start-up probability. Its frequency comes from two small benches, the DAC bench and the stage bench, and the model bench holds it against the whole IP at trim_default at every corner. No parameter is taken from a ring run.

## Equations

| Quantity | Model |
|---|---|
| frequency | f = 1 / (4 td(I(code))) |
| I(code) | current into the DAC's pbias diode at each code, from the DAC bench, linear between codes |
| td(I) | a quarter of the stage bench's converged period, linear in 1/I between its points |
| spacing sigma | (sqrt(3) / 2) x 360 deg x sigma(td) / T, since the four spacings add up to the period |
| quadrature error | largest of the four spacing errors, each a stage's deviation less the mean of the four, plus the difference of two buffer delays, from 100,000 seeded normal draws |
| start-up probability | Phi(mean / sigma) of the SNM margin (snm.margin_mv) |

I is the current into the pbias diode, which sets every starving current in the core through its mirror ratio. Both tables use the same definition, so the ratio never enters the model.

`frequency_mhz(corner, code)` reads the committed tables in model/tables/, one file a corner. Other code takes the healthy ring's frequency as `model.edequa_model.frequency_mhz("tt", TRIM_DEFAULT)`, with TRIM_DEFAULT = 5 from benches/ring.py. A missing or garbled table, an unknown corner, or a code or current outside a table raises TableError.

## Benches

The DAC bench (benches/dac.py) holds 16 bias_dac instances, one per code, each with its own 10 uA reference beside 5 MOhm as in the ring benches. A 17th instance has its reference off, and its diode current is swept from 2 to 80 uA. A code's current is the swept current that gives the same pbias on the same diode. The whole table is one dc run of about 2 CPU s.

The stage bench (benches/stage.py) runs stage 1 of the drawn core with its latch partner, stage 3. Both n1 and n3 are free, with their phase buffers, tap cells and sampler loads. n4 and n2 are n1 and n3 delayed by D through ideal lines, so the pair runs on copies of its own outputs. The bias is the DAC with its reference off and an ideal current into its pbias diode. The loop holds one inversion and runs at 2 (D + td), so D is set to the td of the last run until the loop runs at 4 D within 0.2%. Each run is released from preset 1001 and timed on the last two of about eight periods, which must agree within 0.5%.

The stage is the drawn one because the kit's schematic devices carry their own pre-layout estimate of overlap and fringe capacitance. A schematic stage with the layout's wiring read 11% slow (doc/failures/model-frequency.md). The same note explains why the latch partner is simulated rather than driven. A driven n3 left the falling delay undetermined at ss_cold, where two starts converged 7% apart.

The model bench (benches/model.py, `[[bench]] model`) runs the DAC bench, the stage bench at I(trim_default) and then the whole IP at trim_default. The ring run is the trim bench's deck at one code, released from preset 1100 and timed from 60 to 80 ns once the bias has settled. The stage loop starts from the committed table's period. It prints:

| Figure | Meaning |
|---|---|
| freq_error_pct | \|model - ring\| / ring, in % (row model_frequency, 8% at every corner) |
| model_mhz | model frequency at trim_default |
| ring_mhz | settled ring frequency at trim_default |
| stage_td_ps | td at I(trim_default) |
| dac_current_ua | I(trim_default) |

With `--at ring_run=0` the ring run is left out, and with `--at stage_sweep=1` the stage runs at the currents of codes 0, 3, 5, 6, 9, 12 and 15. A mismatch sample (`--samples N --at ring_run=0`) runs the stage alone at the committed table's current, because the sample's own DAC would move every stage alike. It prints stage_skew_ps (stage delay of n1 less that of n3) and buffer_skew_ps (delay of ph180 from n1 less that of ph0 from n3). The bench exits non-zero when a simulation fails, when the loop does not converge in six runs, or when a data file is missing or garbled.

## Results

Each row is one run of `signoff sim signoff/edequa.toml model --corner CORNER` on commit 442b2ab, extracted core with the DAC, buffers and loads on their schematics. CPU is the user plus system time of the whole signoff sim, with the ring run's share beside it.

| Corner | Model MHz | Ring MHz | Error % | CPU s | Ring run CPU s |
|---|---:|---:|---:|---:|---:|
| tt | 502.04 | 508.82 | 1.332 | 65.3 | 50.5 |
| ss_cold | 393.48 | 407.32 | 3.396 | 65.1 | 46.4 |
| ss_hot | 425.23 | 429.64 | 1.026 | 57.6 | 42.7 |
| ff_cold | 484.15 | 490.80 | 1.355 | 70.6 | 55.0 |
| ff_hot | 488.20 | 493.11 | 0.995 | 64.0 | 47.9 |

The same runs at tt and ss_cold on commit 10ea12d, after the stage measure's window moved, printed the same figures (64.3 and 62.2 CPU s). The model reads the ring slow at every corner. The stage loop is timed within about 20 ns of its release, while its bias still settles (the loop's period falls by about 0.2% a period at ss_cold). The ring is timed after 60 ns.

The planted fault tests/faults/trim_bits_reversed.patch reverses the trim bus at the DAC instance in cells/edequa.spice, so the pins' code 5 reaches the DAC as 10. The DAC and stage benches instantiate bias_dac themselves and do not see it. On a patched copy of commit 442b2ab at tt the ring ran at 620.40 MHz against the model's 502.04 MHz, so the row read 19.078% and failed (68.2 CPU s).

## Records

`make model_records` runs the model bench with the stage sweep and without the ring at the five corners, writes model/tables/ and model/records.md, and with MODEL_SAMPLES=N adds N mismatch samples of the stage at ss_cold and ss_hot for the quadrature error. Every figure in model/records.md is from the model and is marked so, with the transistor figures beside it where one exists: the trim bench's sweep (doc/trim.md, schematic, older cells, so not a check), the SNM bench's 200 samples (doc/monte_carlo.md) and the quadrature bench's 200 samples (doc/monte_carlo_quadrature.md).

The start-up probability from the SNM bench's 200 samples is 1 - 5.3e-6 at ss_cold (margin 32.40 mV, sigma 7.358 mV, 4.40 sigma) and 1 - 1.2e-7 at ss_hot (5.17 sigma), from the model.

The quadrature error comes from 200 mismatch samples of the stage at ss_cold and at ss_hot (`signoff sim signoff/edequa.toml model --corner ss_cold,ss_hot --at ring_run=0 --samples 200` on commit 442b2ab, whose stage deck later commits changed in comments only, extracted core). model/records.py measures each sample's last stage run again with the measure of the commit that adds these figures. The bench's own print of sample 154 at ss_hot read a stage skew of -2325 ps, because it timed a fall at the very end of the run from the partner's rise a period earlier. The window now ends half a period before the end of the run, and the sample reads 10.8 ps. At ss_cold the stage delay sigma is 18.75 ps and the buffer delay sigma 3.74 ps at a period of 2542 ps, which gives a spacing sigma of 2.30 deg and a model error of 3.34 deg mean with 1.46 deg sigma. At ss_hot the model gives 2.40 deg mean with 1.05 deg sigma. The quadrature bench's 200 samples read 2.09 and 1.01 deg at ss_cold and 1.79 and 0.91 deg at ss_hot.

## Limits

- The model's quadrature error is about 1.6 times the quadrature bench's at ss_cold. The skew between the halves of the stage pair is not one stage's deviation in the ring: each half is fed its own delayed output, so a slow half also delays its own input, and only latch A holds the two halves half a period apart. We have not found the right mapping, so the figure is recorded as the model gives it and no row uses it.

- The loop converges to 0.2% of its period, so its starting period moves td by up to that.
- CI runs the stage at trim_default only, so the model row does not exercise the interpolation. The records do.
- The start-up probability rests on the normal tail of 200 samples of the SNM margin, on the schematic SNM stage. It says nothing of where the tail departs from a normal one.
