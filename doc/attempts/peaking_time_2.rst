===========================================
Peaking time, attempt 2: output pole 200 ns
===========================================

On the first cut (Cc 12 pF, R1 2 x 117 kOhm, R2 43.06 kOhm, Rfb 35.9 kOhm),
the output pole R3*(C3 + 2 pF) was cut from 250 to 200 ns, with the DDF
core unchanged.

The figures below come from the pulse bench (`signoff sim
signoff/ibas.toml pulse --corner C`) on the schematic of that cut.

=========  ============  ==========================
Corner     Peaking (ns)  Against 425 to 575 ns
=========  ============  ==========================
tt         507           met
ss_cold    620           45 ns over
ff_hot     399           26 ns under
=========  ============  ==========================

The row is missed at both RC corners. The attempt was not kept, because
the core poles were still split and slightly complex (fitted coincidence
0.92 at tt) and the worst miss is larger than that of attempt 1.
