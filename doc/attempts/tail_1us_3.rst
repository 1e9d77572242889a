===================================================================
Tail of the 1 us modes, attempt 3: pole-zero moved off cancellation
===================================================================

On top of attempt 2, the pole-zero resistor Rpz was moved 5% each way
(2 x 179.5 um and 2 x 198.3 um against 2 x 188.9 um), so that the slow
residue of the charge amplifier pulls the tail towards the baseline. Rpz is
shared by every mode, so the 500 ns modes move as well.

The figures below come from the pulse bench on copies of the schematic core
(`signoff sim signoff/ibas.toml pulse --schematic --corner tt,ss_cold,ff_hot
--at mode_tlong=1,0`), tail 5 us after an 80 fC charge.

=====================================  =========  =========  =========
Rpz, mode, figure                      tt         ss_cold    ff_hot
=====================================  =========  =========  =========
-5%, tlong, tail (%)                   1.65       4.34       0.96
-5%, ddf3 with tlong, tail (%)         1.34       3.96       0.88
+5%, tlong, tail (%)                   0.23       2.04       0.44
+5%, ddf3 with tlong, tail (%)         0.52       1.67       0.50
+5%, tlong, undershoot (%)             0.57       0.64       0.45
+5%, ddf3 with tlong, undershoot (%)   0.69       0.74       0.58
+5%, default, undershoot (%)           0.45       0.50       0.36
+5%, tlong, tail at 10 us (%)          0.22       0.41       0.09
=====================================  =========  =========  =========

A lower Rpz makes the tail worse. A higher one gives the best figures of
the three attempts, 2.04% and 1.67% at ss_cold, still above the row, while
it puts an undershoot of 0.4% to 0.7% into every mode and quadruples the
10 us tail. Meeting 1% at 5 us at ss_cold with coincident poles needs a time
constant of at most about 520 ns there, which is a peaking time near 830 ns
at tt, outside the 980 to 1020 ns of the centring row. The attempt was not
kept, and the row stays listed as out of reach.
