# Unbalanced bottom-plate drivers let the held charge escape

## What failed
In the whole-channel calibration-pair run at typical (VINP = 0.2 V,
VINN = 1.4 V), the direct and reverse words of one held sample differed by
22 units (15 LSB). At the first reverse test TOPP fell to -0.66 V, TOPN rose
to 2.0 V and LSBP fell to -0.30 V, each for about 1 ns, while the nominal move
of TOPP there is only -0.087 V.

The array block simulation now runs the same held inputs (see the figures
after the fix for the sequence) and shows the failure without the controller.
With the earlier drivers it gave the figures below (scratch runs of the same
deck and netlist at each corner).

| Figure             | slow_cold | typical | fast_hot |
|--------------------|-----------|---------|----------|
| top_min_v          | -0.640    | -0.658  | -0.641   |
| top_max_v          | 1.968     | 1.978   | 1.924    |
| lsb_min_v          | -0.333    | -0.317  | -0.292   |
| lsb_max_v          | 1.673     | 1.678   | 1.678    |
| hold_neg_drift_lsb | 9.16      | 17.98   | 23.97    |
| settle_err_lsb     | 0.011     | 0.0003  | 0.0004   |

## Cause
Every NMOS driver was 0.42/0.15 um and only the PMOS of C11, C10 and C9 (and
their LSB-section copies) was widened. In driver runs at slow_cold (table
below, same method) a falling plate reached 63 % of its swing 1.5 to 3.2
times sooner than a rising one on every capacitor but C11, and B6 fell
11 times sooner than B11 rose. When the first reverse test raises B11 and lowers B10, B9, B8 and
B6, the fast side moves the floating top first, by up to 700 / 1440 of the
1.6 V reference. Until B11 catches up TOPP lies below -0.3 V, where the off
sampling switch (gate at 0 V, VINP at 0.2 V) conducts and changes the held
charge. The LSB node does the same through its plates, and a plate that stays
put with a weak driver is dragged along by the node and cannot hold it. The
restore to the sampling code and each decision step move plates both ways
too, with smaller errors.

The floating node stays between its start and final values only if every
plate moves with the same time course, which for a resistive driver means a
conductance proportional to the capacitance it drives, in both directions.

## Fix
Every driver was sized so that its capacitor, with the wiring load to ground
and a kit buf_2 at the input, reaches 63 % of its swing about 3.1 ns after
the input edge at slow_cold, rising and falling. Where both devices are
0.15 um long the PMOS is 3.4 to 3.75 times as wide as the NMOS. For a pair
of equal size the rise takes 3.1 to 3.2 times as long as the fall to 63 %,
and 4.0 to 4.4 times as long in the exponential tail, at every corner, and
the ratio chosen lies between the two. The smaller capacitors get a longer
NMOS channel rather than C11 a much wider pair. The LSB section and C0A use
the drivers of the MSB capacitors of equal size.

The driver runs gave these times from the input edge to 63 % of the swing,
falling and rising, in ns.

| Capacitor | NMOS W/L (um) | PMOS W/L (um) | slow_cold    | typical      | fast_hot     |
|-----------|---------------|---------------|--------------|--------------|--------------|
| C11, C5   | 0.8/0.15      | 3.0/0.15      | 3.12 / 3.14  | 2.10 / 2.12  | 1.47 / 1.61  |
| C10, C4   | 0.5/0.15      | 1.7/0.15      | 3.11 / 3.12  | 1.99 / 2.07  | 1.38 / 1.56  |
| C9, C3    | 0.42/0.4      | 1.0/0.15      | 3.06 / 3.06  | 2.14 / 1.99  | 1.56 / 1.46  |
| C8, C2    | 0.42/0.95     | 0.6/0.15      | 3.02 / 3.18  | 2.34 / 1.87  | 1.79 / 1.24  |
| C7, C1    | 0.42/1.6      | 0.42/0.18     | 3.03 / 3.08  | 2.27 / 1.93  | 1.72 / 1.28  |
| C6, C0, C0A | 0.42/2.6    | 0.42/0.29     | 3.03 / 3.08  | 2.27 / 2.04  | 1.76 / 1.42  |

The exponential tails (half the time from 63 % to 95 %) are 1.1 to 1.5 ns
at slow_cold. At fast_hot the long-channel NMOS gains less than the short
PMOS, so the small capacitors fall up to 1.4 times slower than they rise
there.

## Figures after the fix
The array simulation run by signoff gave, from the schematic, the figures
below. The held inputs are the tops reset to VCM -/+ 0.6 V (about -1.2 V and
+1.2 V differential), each taken through a direct conversion, the restore to
the sampling code, a reverse conversion and a second restore. The extremes
are raw node voltages. The drift is the change of the held differential
voltage over those conversions and includes the leakage of the off switches.

| Figure         | slow_cold | typical | fast_hot | Target              |
|----------------|-----------|---------|----------|---------------------|
| top_min_v      | -0.009    | -0.047  | -0.121   | >= -0.25            |
| top_max_v      | 1.702     | 1.765   | 1.684    | <= VDDA + 0.25      |
| lsb_min_v      | -0.086    | -0.073  | -0.067   | >= -0.25            |
| lsb_max_v      | 1.674     | 1.677   | 1.674    | <= VDDA + 0.25      |
| hold_drift_lsb | 0.0003    | 0.0003  | 0.0029   |                     |
| settle_err_lsb | 0.0005    | 0.0006  | 0.0004   | <= 0.1              |
| eta_p          | 0.985     | 0.983   | 0.981    | >= 0.97             |
| lsb_scale      | 1.023     | 0.998   | 0.973    | 0.9 to 1.2          |

The bit steps, eta and lsb_scale agree with those of the earlier drivers to
four digits at typical and fast_hot, and settling at slow_cold improved from
0.011 to 0.0005 LSB.

The worst remaining excursion is TOPP at fast_hot for the -1.2 V input,
0.6 ns after the first reverse test: 0.23 V below its final 0.11 V. There the
short NMOS of C10 falls in 1.38 ns while the PMOS of C11 rises in 1.61 ns, so
the balance set at slow_cold is off by about 15 % at the fast corner.

The array simulation now drives the bits through kit inv_1 cells, as the
channel does. Run by signoff (`make review`, schematic) it gives the figures
below, inside the targets, with 58 mV left above the top nodes at slow_cold.

| Figure    | slow_cold | typical | fast_hot |
|-----------|-----------|---------|----------|
| top_min_v | 0.020     | 0.008   | -0.051   |
| top_max_v | 1.812     | 1.875   | 1.834    |
| lsb_min_v | -0.086    | -0.072  | -0.067   |
| lsb_max_v | 1.677     | 1.677   | 1.671    |

In the whole channel (`signoff run`, schematic) the calpair bench now reads
0.50, 0.50 and 0.75 LSB of direct-minus-reverse difference at typical,
slow_cold and fast_hot, against 15.25 LSB at typical before the fix.
