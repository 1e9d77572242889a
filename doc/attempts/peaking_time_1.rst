===========================================
Peaking time, attempt 1: centred at typical
===========================================

The DDF core was re-centred on the fitted poles of its AC response, and the
output pole was then set so that the two RC corners miss the window by about
the same amount. R1 is six units and R2 and Rfb one unit each of one drawn
res_high_po segment (76.76 um, 36.7 kOhm), which puts the fitted coincidence
b1^2/(4*b2) at 1.003 at tt. The coupling capacitor fell from 12 to 11.75 pF
(Rpz 2 x 189 kOhm) to keep the gain near 6 mV/fC, and R3 fell from 25 to
21.05 kOhm, so R3*(C3 + 2 pF) = 211 ns.

The figures below come from the pulse bench (`signoff sim
signoff/ibas.toml pulse --corner C`), with the shaper core simulated from
its extracted layout and the other blocks from their schematics, in the
`signoff run signoff/ibas.toml` of the final design.

=========  ============  ==========================
Corner     Peaking (ns)  Against 425 to 575 ns
=========  ============  ==========================
tt         495           met
ss_cold    607           32 ns over
ff_hot     393           32 ns under
=========  ============  ==========================

The row is missed at both RC corners by about the same amount, which is the
least worst-corner miss of the three attempts. This attempt was the design
of the core before the output buffer Av3 (doc/failures.rst, Section 1).
