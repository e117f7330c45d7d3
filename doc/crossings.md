# Crossings

The five locked corners tie process, supply, temperature and passives together, so several combinations that the specification's ranges allow are never simulated there. Before the corners count as closed, the shortest bench of each block is run once, outside CI, at the four crossings below (see elbtherm architecture, section Verification). Every crossing holds VSENS at 0.9 V.

| Crossing | Process | VDD (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 | 0 | low |
| ff_hot_low_supply | ff | 1.62 | 70 | nominal |
| ff_high_rc | ff | 1.98 | 70 | high |
| ss_hot_high_rc | ss | 1.62 | 70 | high |

The configuration benches/crossings.toml holds these corners, the library, cells and benches of the models configuration, and the rows that those benches feed, with the specification's limits. It lies outside signoff/, because CI runs `signoff run` on every configuration there. The rows stated at tt alone and the rows of the spread, power, model, logic and flow benches do not run here.

## Results

The last run was `signoff sim benches/crossings.toml sensor comparator loop startup window chain` at the four crossings with 7 workers, at commit 7046351, with all four analog blocks simulated from their extracted netlists (9 min 38 s). Every row was met at every crossing. The sensor, window and chain decks sweep their own temperatures, and the loop and startup rows run at 0 and 70 C, so the two ss crossings and the two ff crossings differ only in supply, passives and the comparator's temperature.

| Row | Limit | ss_cold_low_rc | ff_hot_low_supply | ff_high_rc | ss_hot_high_rc |
|---|---|---|---|---|---|
| converts (falling steps) | at least 4 | 4 | 4 | 4 | 4 |
| trim_error (C) | at most 3.0 | 0.88 | 1.02 | 0.61 | 0.65 |
| resolution (C per code) | at most 0.5 | 0.438 | 0.409 | 0.409 | 0.435 |
| comparator_decision (LSB) | at most 0.25 | 0.123 | 0.123 | 0.123 | 0.123 |
| window_top, 3 sigma of 40 seeds (%) | at least 10 | 36.2 | 43.2 | 43.1 | 36.2 |
| window_bottom, 3 sigma of 40 seeds (%) | at least 10 | 42.9 | 34.9 | 34.9 | 42.9 |
| buffer_stability (deg) | at least 60 | 74.1 | 74.6 | 75.0 | 74.6 |
| startup (us) | at most 2000 | 1026 | 555 | 566 | 1072 |

| Figure | ss_cold_low_rc | ff_hot_low_supply | ff_high_rc | ss_hot_high_rc |
|---|---|---|---|---|
| chain codes at 0 and 70 C | 630, 470 | 560, 389 | 558, 387 | 631, 470 |
| bare-core slope (mV/C) | -0.276 | -0.296 | -0.296 | -0.276 |
| bare-core error after trim (C) | -0.83 | +0.21 | +0.21 | -0.83 |
| comparator trip point at 1.62 and 1.98 V (uV) | -540, -435 | -885, -630 | -915, -690 | -750, -690 |

The window margins are wider here than at the locked corners because the window is set by sf and fs, whose levels lie furthest apart. The worst start-up (1072 us, ss with high R and C at 0 C) equals that of the locked ss corner. At ss with high R and C and 70 C, where the follower settles slowest onto the drawn array and its fringe, the chain's two codes after the reset agree, as its post requires. The worst trimmed error (1.02 C, ff at 1.62 V) is the 35 C reading at 1.98 V against the trim at 1.62 V.

## Run with the schematic converter

The run before, recorded at commit 8fe7d18 and made with `make crossings` (3 workers), simulated the drawn sensor and buffer from their extracted netlists and the DAC and comparator as schematics. Every row was met there as well, with trimmed errors of 0.99, 0.61, 0.40 and 0.99 C and comparator trip points of +105 to +450 uV.

## Earlier run

The first crossings run, on the earlier core of 256 fingers of 4 um and its extracted layout, missed trim_error at both ss crossings with 3.57 C, the narrow-finger bow described in the design notes, and once lost a DONE in the transient that followed the reset run. Both led to the present core and to the reset run going last in the chain deck.

