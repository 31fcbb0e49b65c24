# Pixel and column readout: rules for the benches

The rules below come from the second review of the plan and bind the pixel and column benches and the sizing. The
`binning`, `column` and `gainsel` benches and `pausize size column` follow them.

## Gain select polarity

The sense node is the n side of the photodiode. It is reset high and falls as charge is collected, so a larger
signal gives a lower column voltage. The threshold and the high-gain range are therefore defined as collected
signal, measured downward from the reset level. The comparator picks the high-gain sample when the column voltage
is above the threshold voltage, and the low-gain sample when it is below.

The `gainsel` bench drives the column with pixel-polarity levels: reset level minus the signal. `gainsel.right` is
1 only if the high-gain branch is picked at a signal of the threshold minus 3 % of the range (a column voltage above
the threshold voltage) and the low-gain branch at the threshold plus 3 % (a column voltage below it).

## Row settling in both directions

With no row selected, the bias sink pulls the column line down, so a bench that only raises SEL measures a rising
step, which the follower drives. In readout the previous row can leave the line 1 V above the next row's level, and
only the bias sink discharges it, at a slew rate of I_bias / C_column. The `column` bench therefore measures a rising
and a falling 1 V step from the previous row's level, with the full column load, and `column.t_settle_us` is the
slower of the two. `pausize size column` sizes the bias current from the falling step.

## Binned sum over several totals

A calibration at one total charge hides a clipped or nonlinear readout if every test pattern has that same total.
The `binning` bench calibrates the binned conversion gain with one unequal pattern at 50 % of the binned range and
then injects unequal patterns at 2 %, 10 %, 25 %, 75 % and 100 %. `binning.sum_err_pct` is the worst error over all
of them. The bench refuses a pattern within 10 % of the calibration's total.

## Measured column bias current

`column.i_bias_ua` is the current that flows through the extracted bias source at each corner, with the column line
at the highest level in use, and not the value that the sizing chose. A wrong mirror ratio or a drain voltage far
from that of the mirror's diode device then shows in the row.
