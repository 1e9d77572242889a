IBAS known two-pole loop for the double-injection method
* ==============================================================================
* stab_known_loop.sp  Two-pole loop with a known phase margin
* ==============================================================================
* T(s) = gm*Z1*Zload/(Ro + Zload)*Rb/(Ra + Rb) with Z1 = R1||C1 and
* Zload = (Ra + Rb)||CL. The probes sit as in benches/loops.sp.

.param gm=1m ro=5k

Gm   x 0 fb 0 {gm}
R1   x 0 100k
C1   x 0 10p
E1   y 0 x 0 1
Ro   y csa_drive {ro}
CL   csa_load 0 20p
Ra   csa_load fb 10k
Rb   fb 0 10k

Vcsa csa_load csa_drive dc 0 ac 0
Icsa 0        csa_drive dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter @vcsa[acmag] = 1
ac dec 40 10 1e9
wrdata csa_v.dat v(csa_drive) v(csa_load)
alter @vcsa[acmag] = 0
alter @icsa[acmag] = 1
ac dec 40 10 1e9
wrdata csa_i.dat i(vcsa)
.endc

.end
