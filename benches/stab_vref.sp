* ==============================================================================
* stab_vref.sp  Loop gain of the vref buffer
* ==============================================================================
.control
set loops = ( ref )
.endc

.include benches/loops.sp

.end
