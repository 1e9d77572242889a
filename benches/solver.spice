* ==============================================================================
* solver.spice  Solver options of the transient benches
* ==============================================================================
* KLU factors these decks' matrices in about half the time of the sparse
* solver, with the same figures (a pulse run at tt compared to 6 digits). With
* KLU alone the operating point of ddf3 at ss_cold fell back to a transient one
* that left the charge amplifier's filtered cascode biases unsettled, and
* 1 TOhm from every node to ground lets gmin stepping finish there.
.option klu rshunt=1e12
