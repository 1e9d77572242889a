* ==============================================================================
* stab_a3.sp  Loop gain of the Av3 follower
* ==============================================================================
.control
set loops = ( a3 )
set isolate_av3
.endc

.include benches/loops.sp

.end
