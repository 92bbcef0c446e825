# Channel linearity

A channel is one zr_gm driving one ring. The ratio f_PTAT/f_REF equals V_PTAT/V_REF only if the ring frequency is proportional to the transconductor input, so the channel testbench measures how far each ring design is from that. It drives a zr_gm from an ideal input source through 5 kOhm (the on-resistance of a swap switch), senses the ring current between zr_gm and the ring, and loads the ring with zr_restore and a kit buffer. zr_bias supplies the OTA and restorer currents.

For every input from 0.15 to 0.34 V the testbench sizes its run from the first periods, then measures 20 restorer periods from the fourth rising edge. It prints the frequency (`f_mhz_*`), the mean ring current (`i_ua_*`), and for one output of each stage the lowest level, the highest level and the peak differential swing (`stage*_low_mv_*`, `stage*_high_mv_*`, `stage*_diff_mv_*`). The exponents are taken from the end points: `power_vin` is ln(f ratio)/ln(input ratio) over 0.15 to 0.34 V, `power_i` is the same against the measured current, and `power_i_high` uses 0.24 to 0.34 V only. A linear channel has all three at 1. The goal is at least 0.97 at every corner and crossing.

## Running the testbench

You run one corner of the present ring with

```
signoff sim signoff/zarin_ratio.toml channel --corner tt --out build/ch_tt
signoff sim sweeps/crossings.toml channel --corner x_ff_hot_wcs --out build/ch_x_ff_hot_wcs
```

and the current-sink candidate with

```
signoff sim sweeps/channel_ramp.toml channel_ramp --corner tt --out build/ramp_tt
```

One run is one ngspice process. CPU time measured with `/usr/bin/time` (user plus system), one run per core:

| Corner | zr_vco (min) | zr_vco_ramp (min) |
|---|---|---|
| tt | 1.47 | 2.28 |
| ss_cold | 1.34 | 2.18 |
| ff_hot | 1.43 | 1.79 |
| x_ss_cold_bcs | 1.79 | |
| x_ff_hot_low | 1.60 | |
| x_ff_hot_wcs | 1.74 | |
| x_sf_cold | 1.70 | |
| x_sf_hot | 1.68 | |
| x_fs_cold | 1.71 | |
| x_fs_hot | 1.58 | |

Other simulations shared the 8-core machine during every run, so these times can move by some tenths of a minute.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_cold | ss | 1.1 | -20 | typical |
| ff_hot | ff | 1.3 | 85 | typical |
| x_ss_cold_bcs | ss | 1.1 | -20 | best case |
| x_ff_hot_low | ff | 1.1 | 85 | best case |
| x_ff_hot_wcs | ff | 1.3 | 85 | worst case |
| x_sf_cold | sf | 1.1 | -20 | typical |
| x_sf_hot | sf | 1.1 | 85 | typical |
| x_fs_cold | fs | 1.1 | -20 | typical |
| x_fs_hot | fs | 1.1 | 85 | typical |

## Present ring (zr_vco)

Every table in this section comes from `signoff sim` of bench channel at each corner, commit bd0dc32, on the schematics.

Ring frequency (MHz):

| Input (V) | tt | ss_cold | ff_hot | x_ss_cold_bcs | x_ff_hot_low | x_ff_hot_wcs | x_sf_cold | x_sf_hot | x_fs_cold | x_fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 6.67 | 5.00 | 11.41 | 6.02 | 10.50 | 10.17 | 5.59 | 7.16 | 6.41 | 8.77 |
| 0.18 | 7.71 | 5.85 | 12.56 | 7.04 | 11.70 | 11.17 | 6.53 | 8.18 | 7.46 | 9.89 |
| 0.21 | 8.70 | 6.69 | 13.65 | 8.03 | 12.82 | 12.10 | 7.44 | 9.15 | 8.46 | 10.95 |
| 0.24 | 9.66 | 7.50 | 14.71 | 9.00 | 13.89 | 13.01 | 8.33 | 10.08 | 9.42 | 11.96 |
| 0.27 | 10.58 | 8.27 | 15.71 | 9.94 | 14.91 | 13.89 | 9.19 | 10.97 | 10.36 | 12.92 |
| 0.30 | 11.50 | 9.02 | 16.71 | 10.86 | 15.91 | 14.72 | 10.04 | 11.84 | 11.30 | 13.84 |
| 0.34 | 12.69 | 10.01 | 18.00 | 12.03 | 17.24 | 15.79 | 11.15 | 12.96 | 12.51 | 15.07 |

Ring current (uA):

| Input (V) | tt | ss_cold | ff_hot | x_ss_cold_bcs | x_ff_hot_low | x_ff_hot_wcs | x_sf_cold | x_sf_hot | x_fs_cold | x_fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 0.255 | 0.234 | 0.280 | 0.286 | 0.280 | 0.229 | 0.257 | 0.252 | 0.257 | 0.252 |
| 0.18 | 0.306 | 0.281 | 0.336 | 0.343 | 0.336 | 0.275 | 0.308 | 0.303 | 0.309 | 0.303 |
| 0.21 | 0.357 | 0.327 | 0.392 | 0.400 | 0.392 | 0.321 | 0.360 | 0.353 | 0.360 | 0.353 |
| 0.24 | 0.408 | 0.374 | 0.448 | 0.457 | 0.448 | 0.367 | 0.411 | 0.404 | 0.411 | 0.404 |
| 0.27 | 0.460 | 0.421 | 0.504 | 0.514 | 0.504 | 0.413 | 0.463 | 0.454 | 0.463 | 0.454 |
| 0.30 | 0.511 | 0.468 | 0.561 | 0.571 | 0.560 | 0.459 | 0.514 | 0.505 | 0.514 | 0.505 |
| 0.34 | 0.579 | 0.530 | 0.635 | 0.647 | 0.635 | 0.520 | 0.583 | 0.572 | 0.583 | 0.572 |

Peak differential swing of stage 2 (mV). Stages 1 and 3 are within 5 mV of it. Stage 4 carries the restorer and differs by up to 10 mV at the hot corners.

| Input (V) | tt | ss_cold | ff_hot | x_ss_cold_bcs | x_ff_hot_low | x_ff_hot_wcs | x_sf_cold | x_sf_hot | x_fs_cold | x_fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 185 | 251 | 74 | 258 | 68 | 60 | 240 | 146 | 205 | 98 |
| 0.18 | 191 | 256 | 86 | 264 | 82 | 73 | 246 | 155 | 211 | 109 |
| 0.21 | 197 | 261 | 96 | 268 | 92 | 83 | 251 | 162 | 215 | 117 |
| 0.24 | 202 | 265 | 103 | 272 | 100 | 92 | 255 | 169 | 220 | 124 |
| 0.27 | 206 | 269 | 111 | 276 | 108 | 97 | 258 | 174 | 224 | 131 |
| 0.30 | 210 | 274 | 117 | 281 | 114 | 105 | 262 | 179 | 227 | 136 |
| 0.34 | 215 | 278 | 124 | 286 | 122 | 112 | 267 | 186 | 231 | 143 |

Exponents:

| Corner | f against input | f against current | f against current, 0.24 to 0.34 V |
|---|---|---|---|
| tt | 0.785 | 0.785 | 0.784 |
| ss_cold | 0.849 | 0.849 | 0.829 |
| ff_hot | 0.557 | 0.557 | 0.579 |
| x_ss_cold_bcs | 0.846 | 0.846 | 0.834 |
| x_ff_hot_low | 0.606 | 0.605 | 0.620 |
| x_ff_hot_wcs | 0.537 | 0.537 | 0.555 |
| x_sf_cold | 0.843 | 0.843 | 0.837 |
| x_sf_hot | 0.726 | 0.725 | 0.722 |
| x_fs_cold | 0.817 | 0.817 | 0.816 |
| x_fs_hot | 0.662 | 0.661 | 0.663 |

The transconductor is exact, so the exponent against input equals the exponent against current within 0.001 everywhere, and the whole error is the ring's. The stage swing grows with the current at every corner, by 16% at tt and by 68% to 87% at the ff hot corners, where it is only 60 to 124 mV. That is the load's VGS, so the ring frequency follows I/VGS(I) and the stage gain rather than I/(C V_sw). The worst corner is x_ff_hot_wcs (0.537). The duty cycle of the restorer output is 0.53 at tt and 0.58 to 0.74 at the ff hot corners, where the swing is smallest.

## Current-sink candidate (zr_vco_ramp)

zr_vco_ramp keeps the input mirror, the tails, the pairs and the hold scheme of zr_vco, and replaces each stage's diode and cross-coupled loads with two NMOS current sinks of half the tail current each. The pair steers the whole tail into one node, which rises at I/(2C) while the other falls at I/(2C). With no clamp the nodes swing over most of the supply (0.82 to 0.95 V at tt and ss_cold, 0.57 to 0.70 V at ff_hot). No amplifier is needed. The sinks' bias branch is sized to add half the channel current (0.12 to 0.32 uA), which was not measured. The macro, zr_pair and the drawn layout still use zr_vco.

Every table in this section comes from `signoff sim` of bench channel_ramp at each corner, commit 15088ca, on the schematics. The ring current equals that of the present ring within 0.001 uA.

| Input (V) | f tt (MHz) | f ss_cold (MHz) | f ff_hot (MHz) | swing tt (mV) | swing ss_cold (mV) | swing ff_hot (mV) |
|---|---|---|---|---|---|---|
| 0.15 | 7.07 | 5.55 | 12.21 | 824 | 947 | 574 |
| 0.18 | 8.26 | 6.68 | 13.65 | 845 | 949 | 604 |
| 0.21 | 9.46 | 7.87 | 15.08 | 859 | 946 | 628 |
| 0.24 | 10.62 | 9.09 | 16.50 | 871 | 942 | 651 |
| 0.27 | 11.77 | 10.38 | 17.92 | 885 | 936 | 668 |
| 0.30 | 12.89 | 11.71 | 19.32 | 897 | 929 | 684 |
| 0.34 | 14.39 | 13.55 | 21.16 | 906 | 921 | 702 |

| Corner | f against input | f against current | f against current, 0.24 to 0.34 V |
|---|---|---|---|
| tt | 0.868 | 0.868 | 0.870 |
| ss_cold | 1.090 | 1.090 | 1.146 |
| ff_hot | 0.672 | 0.671 | 0.714 |

The candidate misses the goal at all three corners and was not run at the crossings. Its swing still depends on the current: a rising node cannot pass its own input plus the pair's VSG until that input has fallen, and near the top the tail leaves saturation at ss_cold and 1.1 V. The attempts and the next step are recorded in the design failures document, under the channel.

## Clamp study

The ring_clamp_study testbench shows how far a clamped current-sink stage can go before an amplifier is designed. Each node of a zr_vco_ramp-like ring (sinks of 4u/2u) has a PMOS clamp to VSS, and the shared clamp gate is held by an ideal integrator so that a replica clamp carrying half the tail current sits at `vtop` (0.45 V by default). An ideal current source replaces the transconductor and scales the current as a 600 kOhm transconductor would, from 0.25 uA at 0.15 V to 0.567 uA at 0.34 V. It prints `f_mhz_*`, the top and bottom levels of one node, the replica level and `power_i`. You run it with

```
signoff sim sweeps/channel_ramp.toml ring_clamp_study --corner tt --out build/study_tt
signoff sim sweeps/channel_ramp.toml ring_clamp_study --corner ff_hot --at vtop=0.3 --out build/study_ff_hot_v30
```

Every figure below comes from `signoff sim` of bench ring_clamp_study, commit 30fc942. One run takes 3.0 to 3.8 CPU minutes, because the clamp loop is given 5 us to settle at every current.

| Equivalent input (V) | f tt (MHz) | f ss_cold (MHz) | f ff_hot (MHz) | f ff_hot, vtop 0.30 V (MHz) | top tt (mV) | top ss_cold (mV) | top ff_hot (mV) | top ff_hot, vtop 0.30 V (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 8.50 | 8.12 | 9.89 | 12.36 | 416 | 439 | 341 | 257 |
| 0.18 | 10.12 | 9.69 | 11.29 | 14.48 | 418 | 440 | 362 | 264 |
| 0.21 | 11.73 | 11.24 | 12.78 | 16.59 | 419 | 440 | 374 | 269 |
| 0.24 | 13.32 | 12.78 | 14.31 | 18.68 | 421 | 441 | 382 | 272 |
| 0.27 | 14.89 | 14.31 | 15.84 | 20.75 | 422 | 441 | 387 | 274 |
| 0.30 | 16.45 | 15.83 | 17.38 | 22.79 | 422 | 441 | 391 | 276 |
| 0.34 | 18.50 | 17.84 | 19.42 | 25.48 | 423 | 442 | 395 | 278 |

The exponent of f against current is 0.950 at tt, 0.962 at ss_cold, and 0.824 at ff_hot (0.884 with vtop at 0.30 V). At tt and ss_cold the clamp holds the top level within 7 mV over the range. At ff_hot the nodes turn before they reach the clamp, so the top level still follows the current.
