==========================================================
Tail of the 1 us modes, attempt 1: poles centred at typical
==========================================================

The 1 us modes were built as four resistor sets, each fitted on the ddf
bench to coincident poles (tlong) or to both pole-spread figures at one
(ddf3 with tlong), and centred near 990 ns at tt. Three coincident poles at
500 ns leave 0.84% of the peak 5 us after the charge, and the RC corner
stretches every time constant by about 1.25 at ss_cold, so 5 us is only
eight time constants there and about 4% of the peak is left.

The figures below come from the pulse bench on the schematic core
(`signoff sim signoff/ibas.toml pulse --schematic --corner tt,ss_cold,ff_hot
--at mode_tlong=1`), distance from baseline 5 us after an 80 fC charge.

===================  =========  =========  =========
Mode, figure         tt         ss_cold    ff_hot
===================  =========  =========  =========
tlong, tail (%)      0.89       3.82       0.27
tlong, peaking (ns)  993        1227       766
ddf3 with tlong (%)  0.71       3.63       0.22
ddf3 with tlong, ns  989        1229       775
===================  =========  =========  =========

The row is missed at ss_cold in both orders and met at tt and ff_hot. This
is the design that the channel keeps. Its figures on the corrected
extraction are in the sign-off tables.
