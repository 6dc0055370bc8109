# Crossings of the specification's ranges

Before the corners count as closed, each block's shortest bench is run once at the crossings
that the specification's ranges allow (1.62 to 1.98 V, -40 to 85 C, and the kit's process and
passive corners). `make crossings` runs them from benches/crossings/crossings.toml, outside CI.
The benches are zpin and kick for the amplifier, limiter and bias, the trip block bench, refstart
and refloop for the start-up control, and the hysteresis block bench for the squarer. Each run
below is on the schematic (no extracted layout), one nominal sample at each crossing.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

## First run: the first-cut start-up control

Run with `make crossings` on the first-cut iw_startup, with the limiter's tail drawn as ten
units. Every row held, so nothing was mended and no case was added to the crossings
configuration from this run.

| Crossing | Re(Zpin) (ohm) | Kick residual (dB) | Rising trip (V) | Reference start-up (us), 1 us ramp, enable, 100 us ramp | Reference loop margin (deg) | Squarer hysteresis, wide and narrow (mV) |
|---|---|---|---|---|---|---|
| slow_cold | -408.8 | -139.1 | 1.514 | 1.34, 0, 1.41 | 69.4 | 31.8, 10.2 |
| ss_hot | -427.7 | -139.3 | 1.531 | 1.47, 0, 1.64 | 76.9 | 43.8, 11.7 |
| ff_cold | -540.1 | -139.1 | 1.524 | 1.03, 0, 1.20 | 66.1 | 35.3, 10.6 |
| fast_hot_low_supply | -425.4 | -139.3 | 1.555 | 1.01, 0, 1.31 | 75.2 | 48.9, 12.5 |
| ss_passives_low | -377.1 | -139.1 | 1.509 | 1.23, 0, 1.29 | 70.0 | 31.8, 10.2 |
| ff_passives_high | -583.3 | -139.3 | 1.559 | 1.18, 0, 1.54 | 73.5 | 47.9, 11.9 |

The kick residual sits at the floor that the kick deck puts under a residual below 1 nV. The
squarer's offset stayed under 0.4 mV at every crossing.

## Second run: the start-up control and amplifier as they stand, Cc of 5.5 pF

Run with `make crossings` after the start-up control was redesigned (trip against the bandgap
node of its reference, qualified by the reference's balance), the amplifier's sink was rebuilt
for DREF matching, and Cc went from 7.25 to 5.5 pF. The benches run the schematic of every
block. Every row held, so nothing was mended and no case was added to the crossings
configuration. The project's trip window is now 1.51 to 1.59 V.

| Crossing | Re(Zpin) (ohm) | Kick residual (dB) | Rising trip (V) | Reference start-up (us), 1 us ramp, 100 us ramp, enable | Reference loop margin (deg) | Squarer hysteresis, wide and narrow (mV) |
|---|---|---|---|---|---|---|
| slow_cold | -594.4 | -139.1 | 1.551 | 0.48, 0, 0.80 | 62.1 | 31.8, 10.2 |
| ss_hot | -671.5 | -139.2 | 1.549 | 0.87, 0, 1.24 | 79.9 | 43.8, 11.7 |
| ff_cold | -577.6 | -87.1 | 1.558 | 0.43, 0, 0.59 | 63.1 | 35.3, 10.6 |
| fast_hot_low_supply | -483.8 | -139.2 | 1.555 | 0.57, 0, 0.92 | 72.3 | 48.9, 12.5 |
| ss_passives_low | -429.2 | -139.1 | 1.548 | 0.55, 0, 0.71 | 62.3 | 31.8, 10.2 |
| ff_passives_high | -821.3 | -139.2 | 1.559 | 0.62, 0, 1.01 | 78.9 | 47.9, 11.9 |

The reference's start-up is now timed by refstart on the whole core, through an ammeter at the
pfet that sources IPTAT, up to the start of FIRE's edge. The squarer did not change between the
runs.

## Third run: the squarer with ROUT

The squarer's second stage gained ROUT and its loads grew (revision f31e214), so its bench alone
was run again at the six crossings (`signoff sim benches/crossings/crossings.toml squarer` with
every crossing, schematic, nominal devices). The other blocks did not change. The hysteresis
held at every crossing, and the offset stayed under 0.6 mV.

| Crossing | Squarer hysteresis, wide and narrow (mV) | Offset, wide and narrow (mV) |
|---|---|---|
| slow_cold | 28.5, 8.9 | -0.50, -0.30 |
| ss_hot | 40.3, 10.4 | -0.30, -0.14 |
| ff_cold | 31.8, 9.4 | -0.04, 0.17 |
| fast_hot_low_supply | 45.6, 11.5 | -0.13, 0.00 |
| ss_passives_low | 28.7, 8.8 | -0.51, -0.39 |
| ff_passives_high | 44.6, 11.0 | 0.16, 0.29 |
