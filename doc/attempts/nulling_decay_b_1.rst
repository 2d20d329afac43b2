Per-phase decay of phase B, attempt 1
=====================================

Change: every width of az_null 1.25 times larger, so that its currents, gm,null and the pair's gm grow together
and the sampled noise, kT K/(alpha C), stays put. Run from a branch of the design with the first drawn core.

============================================ ========== ===================================================
Figure                                       ss_cold    Run
============================================ ========== ===================================================
fourth phase A after a 5 mV step             0.588      null_phase_a of blocks/blocks.toml, schematic
decay_a                                      0.499      signoff sim convergence, core extracted
decay_b                                      0.570      signoff sim convergence, core extracted
gm,null                                      50.8 uS    null_rate of blocks/blocks.toml, schematic
============================================ ========== ===================================================

The noise at ff_hot fell to 57.4 nV/rtHz (noise, core extracted), and gm,null/(alpha_m Cm) reached 90.8 krad/s
at ff_hot (null_rate, schematic). Not kept: gm,null is past the 46 uS of the row null_gm, and the main-loop
rate past the 84 krad/s of null_rate_main, a third of 2 pi x 4 MHz/100.
