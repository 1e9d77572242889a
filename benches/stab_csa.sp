* ==============================================================================
* stab_csa.sp  Loop gain of the charge amplifier
* ==============================================================================
.control
set loops = ( csa )
.endc

.include benches/loops.sp

.end
