* ==============================================================================
* stab_stage1.sp  Loop gain of the shaper's first stage
* ==============================================================================
.control
set loops = ( s1 )
.endc

.include benches/loops.sp

.end
