==========================================
Peaking time, attempt 1: centred at typical
==========================================

The DDF core was re-centred on the fitted poles of its AC response, and the
output pole was then set for 500 ns at typical. R1 is six units and R2 and
Rfb one unit each of one drawn res_high_po segment (39.0 kOhm), which puts
the fitted coincidence b1^2/(4*b2) at 1.000 at tt. Cc fell from 12 to 11 pF
(Rpz 2 x 202 kOhm) to bring the gain back to 6.0 mV/fC, and R3 fell from
25 to 22 kOhm, so R3*(C3 + 2 pF) = 220 ns.

The figures below come from the pulse bench (`signoff sim
signoff/ibas.toml pulse --corner C`) on the schematic.

=========  ===========  ==========================
Corner     Peaking (ns) Against 425 to 575 ns
=========  ===========  ==========================
tt         498          met
ss_cold    610          35 ns over
ff_hot     395          30 ns under
=========  ===========  ==========================

The row is missed at both RC corners by about the same amount, which is the
least worst-corner miss of the three attempts. This attempt is the design.
