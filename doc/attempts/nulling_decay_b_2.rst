Per-phase decay of phase B, attempt 2
=====================================

Change: every width of az_null 1.15 times larger. Run from a branch of the design with the first drawn core.

============================================ ========== ===================================================
Figure                                       Value      Run
============================================ ========== ===================================================
fourth phase A after a 5 mV step, ss_cold    0.598      null_phase_a of blocks/blocks.toml, schematic
decay_b, ss_cold                             0.603      signoff sim convergence, core extracted
gm,null, ss_cold                             46.2 uS    null_rate of blocks/blocks.toml, schematic
gm,null/(alpha_m Cm), ff_hot                 83.7 krad/s null_rate of blocks/blocks.toml, schematic
============================================ ========== ===================================================

Not kept: decay_b still misses 0.6, and gm,null is past the 46 uS of the row null_gm.
