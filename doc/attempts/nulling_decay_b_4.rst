Per-phase decay of phase B, attempt 4
=====================================

Change: inside the second rework of the null amplifier, the null tail and its replica at L=2.35 against the L=2
of the vbn reference, so that the tail carries relatively more current at ss_cold than at ff_hot and gm,null
spreads less over the corners. The dumps take nine tenths of the signal current. This is the present design,
with S2 as small as S3.

============================================ ======================== ===========================================
Figure                                       ss_cold / tt / ff_hot    Run
============================================ ======================== ===========================================
gm,null                                      45.4 / 38.7 / 33.8 uS    null_rate of make blocks, schematic
gm,null/(alpha_m Cm)                         72.2 / 72.9 / 81.3 krad/s null_rate of make blocks, schematic
fourth phase A after a 5 mV step             0.587 / 0.540 / 0.482    null_phase_a of make blocks, schematic
decay_a                                      0.512 / 0.493 / 0.443    convergence of the .ci/run, core extracted
decay_b                                      0.604 / 0.538 / 0.469    convergence of the .ci/run, core extracted
============================================ ======================== ===========================================

The spread of gm,null over the corners is 1.35 to 1 against 1.30 before, while the spread of alpha_m Cm is
unchanged. After the 10 mV injection the core's hold sits 61 mV from Cm', where its auxiliary pair needs 8.17 mV
of hold for 1 mV against an alpha_m of 5.50 at the centre (the phase-B parameter deck), so a decay_b of 0.6
needs about 46.6 uS at ss_cold. The rate line would allow it, at about 83.5 krad/s at ff_hot, but it is above
the 46 uS of the row null_gm. Kept for the noise and phase A, with decay_b unmet.
