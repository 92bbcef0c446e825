# Crossing corners

The sign-off corners (tt; ss_cold at ss, 1.1 V, -20 C with slow passives; ff_hot at ff, 1.3 V, 85 C with
fast passives) pair slow devices with cold and fast devices with hot. The crossings below pair the
extremes differently, so that a block that depends on one of them alone is seen at its worst. They are
defined in `sweeps/crossings.toml`, outside `signoff/`, so CI does not run them. `make crossings` runs the
shortest bench of each block at all seven.

| Crossing | Process | VDD | Temp | res, cap |
|---|---|---|---|---|
| x_ss_cold_bcs | ss | 1.1 V | -20 C | bcs |
| x_ff_hot_low | ff | 1.1 V | 85 C | bcs |
| x_ff_hot_wcs | ff | 1.3 V | 85 C | wcs |
| x_sf_cold | sf | 1.1 V | -20 C | typical |
| x_sf_hot | sf | 1.1 V | 85 C | typical |
| x_fs_cold | fs | 1.1 V | -20 C | typical |
| x_fs_hot | fs | 1.1 V | 85 C | typical |

## Results

| Crossing | Bias start-up, ramp and PD_N edge (us) | Loop margins (deg): transconductors, core follower | V_REF at 27 C (V), ratio at 27 and 85 C | Channel: f from 0.15 to 0.30 V (MHz), power, duty | Conversion at the corner temperature: code, DONE (us), VDDA (uA) |
|---|---|---|---|---|---|
| x_ss_cold_bcs | 2.22, 2.70 | 73.1, 73.4; 64.3 | 0.336; 0.591, 0.702 | 5.97 to 10.85; 0.86; 0.50 | 143; 41.3; 7.94 |
| x_ff_hot_low | 0.41, 0.80 | 70.7, 71.2; 59.5 | 0.280; 0.701, 0.832 | 10.34 to 15.91; 0.62; 0.58 to 0.63 | 228; 30.8; 11.33 |
| x_ff_hot_wcs | 0.46, 0.73 | 74.4, 74.8; 61.8 | 0.275; 0.705, 0.838 | 10.07 to 14.71; 0.55; 0.64 to 0.75 | 231; 33.7; 12.05 |
| x_sf_cold | 1.59, 2.25 | 74.6, 74.9; 63.2 | 0.292; 0.675, 0.804 | 5.53 to 10.04; 0.86; 0.51 | 158; 48.9; 7.04 |
| x_sf_hot | 0.45, 1.31 | 73.2, 73.6; 61.9 | 0.292; 0.675, 0.804 | 7.07 to 11.83; 0.74; 0.53 to 0.54 | 218; 39.9; 9.09 |
| x_fs_cold | 1.69, 2.37 | 74.5, 74.8; 63.9 | 0.318; 0.612, 0.728 | 6.35 to 11.30; 0.83; 0.53 | 149; 41.0; 7.40 |
| x_fs_hot | 0.43, 1.27 | 73.2, 73.6; 62.2 | 0.318; 0.612, 0.728 | 8.66 to 13.85; 0.68; 0.57 to 0.58 | 206; 32.4; 9.65 |

The loop bench also opens both delta-VGS loops of zr_gen, whose loop gain stays below 1 at every crossing
(printed as 180 deg). The generator bench evaluates its three temperatures at each crossing's process and
supply, so its figures are the same at the cold and hot crossing of one process. The restorer output
reaches both rails (within 1% of VDD) at every crossing and input.

Every block works at every crossing, and the figures that have rows meet them: bias start-up within 5 us,
loop margins of 45 deg or more, a conversion well inside 80 us, and a frequency ratio at 85 C of at most
0.902 (code 231 of 256 at x_ff_hot_wcs) against the project's 0.92. The restorer's duty cycle at
x_ff_hot_wcs reaches 0.75 at the lowest input (10 MHz), the largest seen, and the channel's power falls to
0.55 there. Neither has a row, and the restorer is already listed in `signoff/pending` for its current.

## Runs

The bias, generator and loop figures were made at commit cbee8c8, the conversions at commit cbee8c8 with
the drawn pair extracted, and the channel figures on the schematic netlists of commit ee0dcef (before the
spare output of zr_bias was removed, which no channel device uses), all with `signoff sim
sweeps/crossings.toml` and the benches that `make crossings` names.
