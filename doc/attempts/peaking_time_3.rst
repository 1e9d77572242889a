===========================================
Peaking time, attempt 3: output pole 225 ns
===========================================

On the first cut (Cc 12 pF, R1 2 x 117 kOhm, R2 43.06 kOhm, Rfb 35.9 kOhm),
the output pole R3*(C3 + 2 pF) was cut from 250 to 225 ns, with the DDF
core unchanged.

The figures below come from the pulse bench (`signoff sim
signoff/ibas.toml pulse --corner C`) on the schematic of that cut.

=========  ============  ==========================
Corner     Peaking (ns)  Against 425 to 575 ns
=========  ============  ==========================
tt         523           met
ss_cold    641           66 ns over
ff_hot     414           11 ns under
=========  ============  ==========================

The row is missed at both RC corners, by 66 ns at ss_cold. The attempt was
not kept.
