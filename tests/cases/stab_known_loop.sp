IBAS known two-pole loop for the double-injection method
* ==============================================================================
* stab_known_loop.sp  Two-pole loop with a known phase margin
* ==============================================================================
* T(s) = gm*Z1*Zload/(Ro + Zload)*Rb/(Ra + Rb) with Z1 = R1||C1 and
* Zload = (Ra + Rb)||CL. The test sets gm, Ro and the sign of the transconductor.

.param gm=1m ro=5k

Gm   x 0 fb 0 {gm}
R1   x 0 100k
C1   x 0 10p
E1   y 0 x 0 1
Ro   y a {ro}
CL   b 0 20p
Ra   b fb 10k
Rb   fb 0 10k
Vref ref 0 0

Vinj b a dc 0 ac 0
Iinj 0 a dc 0 ac 0

.end
