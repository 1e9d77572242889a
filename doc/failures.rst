=====================
IBAS design failures
=====================

Each design failure met while building the channel is kept here with its cause
and its fix. Figures name the run that made them. All come from the schematic
(no layout has been drawn yet).

1. Peaking time over the RC corners
===================================

The peaking-time row (425 to 575 ns at every corner) follows the product of the
res_high_po and cap_mim_m3_1 values, which the kit moves by a factor of 1.22 at
ss_cold and 0.78 at ff_hot. The attempts are recorded below.
