Per-phase decay of phase B, attempt 3
=====================================

Change: the main auxiliary tail M14 of az_core at W=15 instead of 13, which lowers alpha_m and so alpha_m Cm.
Run from a branch of the design with the first drawn core.

============================================ ========== ===================================================
Figure                                       Value      Run
============================================ ========== ===================================================
decay_b, ss_cold, before                     0.640      signoff sim convergence --schematic
decay_b, ss_cold, with M14 at W=15           0.582      signoff sim convergence --schematic
alpha_m, ff_hot                              4.19       correction of blocks/blocks.toml, schematic
============================================ ========== ===================================================

The step of 0.058 would leave about 0.595 on the extracted core if it carries over. Not kept: alpha_m falls
under the 4.5 of the row alpha at ff_hot, and phase A is unchanged.
