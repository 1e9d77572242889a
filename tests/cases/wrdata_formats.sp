* ==============================================================================
* wrdata_formats.sp  Every wrdata layout from a divider and one pole
* ==============================================================================
V1 a 0 dc 1 ac 1 pulse(0 1 1u 1n 1n 1u 5u)
R1 a b 1k
R2 b 0 1k
R3 a c 1k
C1 c 0 1n

.control
save v(b) v(c)
tran 10n 3u
wrdata tran_pairs.dat v(b) v(c)
set wr_vecnames
wrdata tran_pairs_named.dat v(b) v(c)
set wr_singlescale
wrdata tran_single_named.dat v(b) v(c)
unset wr_vecnames
wrdata tran_single.dat v(b) v(c)
unset wr_singlescale

ac dec 5 1k 10meg
wrdata ac_pairs.dat v(b) v(c)
set wr_vecnames
set wr_singlescale
wrdata ac_single_named.dat v(b) v(c)
.endc

.end
