Model bench: oscillator deck without an operating point at the slow corner
==========================================================================

**Failing case.** At the slow corner the probe run of the model bench stopped with "Transient op failed, timestep too small" and every node of the reference mirror at nan. First the operating point of the second band failed after the first band's run, and then the first band's failed once the bands ran in one transient.

**Cause.** The divider cell that loads the oscillator had its modin input tied to vdd and its p input to ground directly. The vco bench ties both to ground through 10 kohm, and its operating point converges at every corner.

**Fix.** The model bench loads the oscillator as the vco bench does, and it runs all bands in one transient with the band code stepped by PWL sources, so that only one operating point is solved. The probe then ran at the slow corner (bands 31, 16 and 0 at 3.354, 3.104 and 2.883 GHz at vfrc_mid).
