# Dead-time model

## Hold-off read 10% long in the short range

The first form, T_holdoff = C(range) * V_trip / I(ctrlq) + t_delay, gave 3.97 ns at ctrlq 0 V in the short range at
tt, where the hold-off testbench gives 3.62 ns. The node between the charging pMOS and the start switch sits at vdd
while the cell is idle, and the long floor pMOS loads it heavily, so its charge jumps onto the timing node when the
start switch closes. The model now subtracts that start charge, measured against ctrlq in its own block run, and
reads within 1% in the short range.

## Long capacitor read low

With the timing node held only 0.5 ns after its 2 ns ramp, the long range read 1.23 pF instead of 1.27 pF at tt,
because the 1 pF capacitor charges through the range switch. The node is now held 12 ns after the ramp.

## Node named eq

`save v(eq)` stops ngspice with a parse error, because eq is an operator in its expressions. The runs that replace
the hold-off cell drive that node as `expired`.

## Start-up depends on the time step

With 0.12 ns steps through the gate window, one version of the channel logic never armed at tt, and with 50 ps
steps a later one left L3 unset at ff_hot with its set input high. The channel runs then forced 20 ps steps through
the first 16 ns. The logic that replaced it (L2 set and reset by handshake, the clamp held until the reset driver
reports off) armed after the gate window at tt and ff_hot with the plain 0.2 ns limit on the step, so the forced
steps were removed. Both runs still check that the channel is armed before they measure, so a start-up that goes
wrong stops the bench instead of giving a figure.
