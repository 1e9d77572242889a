* ==============================================================================
* stab_av2.sp  Loop gain of the Av2 stage
* ==============================================================================
.control
set loops = ( av )
.endc

.include benches/loops.sp

.end
