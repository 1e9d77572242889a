=================================================================
Tail of the 1 us modes, attempt 2: poles at the edge of the window
=================================================================

A complex pole pair returns to the baseline sooner than a coincident one of
the same peaking time. The trim segments of both R1 sections were cut to
1 um (R1a 17.4 to 1.0 kOhm, R1b 19.0 to 1.0 kOhm), which puts the tlong
coincidence at 0.961, 0.953 and 0.970 at tt, ss_cold and ff_hot (ddf bench),
at the lower edge of the 0.95 to 1.05 window, and the ddf3 with tlong
spreads at 0.984 and 0.998 at tt. The peaking time at tt fell to 981 ns.

The figures below come from the pulse bench on a copy of the schematic core
with those trims (`signoff sim signoff/ibas.toml pulse --schematic --corner
tt,ss_cold,ff_hot --at mode_tlong=1`).

===================  =========  =========  =========
Mode, figure         tt         ss_cold    ff_hot
===================  =========  =========  =========
tlong, tail (%)      0.67       3.14       0.23
tlong, peaking (ns)  981        1212       754
ddf3 with tlong (%)  0.37       2.77       0.16
ddf3 with tlong, ns  983        1221       771
===================  =========  =========  =========

The tail at ss_cold fell by about a fifth and stays three times the row. The
third-order fit at ss_cold missed its 1% residual with these trims, and any
further cut leaves the coincidence window, so the attempt was not kept.
