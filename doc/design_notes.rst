Design notes
============

Each note gives a failure met during design, its cause and the fix. Every figure comes from a simulation with
ngspice 45 and sky130A, on the schematics unless the note says that the core was drawn and extracted. Figures of
a first cut come from the block bench named in the note, run during design on the cell as it then stood; the
benches are kept in benches/blocks/ and run by make blocks, and the figures after each fix are those of the make
blocks run recorded at the end.

Main path
---------

Noise of the main path
   The first cut gave 75 nV/rtHz at 10 kHz at tt (main_noise). The 1/f noise of the W=3, L=2 mirror devices dominated,
   about 47 nV/rtHz each. The mirror devices became W=16, L=8, the pair current rose to 20 uA with a larger
   pair (W=320, L=6, since W=220.8, L=4.15, see Follower with the bridge source), and the folding sources were stacked. The noise bench then gave 24 nV/rtHz for the
   main path at tt (main_noise; the whole-amplifier noise bench gives 24.1).

Phase margin with stacked folding sources
   The follower of the block benches gave 23 deg at tt. The stacked sources, drawn with 8 um fingers, carried no more than the
   pair, which left 0.24 uA in the cascodes. Finger widths now equal the bias units (4 um PMOS, 2 um NMOS),
   and the cascodes carry 5.3 to 6.6 uA over the corners.

Nulling resistor
   With Rz near 0.7 kOhm the follower's margin was 56 deg at ff_hot. Rz then became about 1.6 kOhm, which put the
   left-half-plane zero near 12 MHz and gave 60 to 77 deg over the corners and crossings on the schematic
   (follower, in the CI sign-off run and in make crossings of that design). Drawing the core took that margin
   down again (see Phase margin with res and cap low). Rz is L=11.5 since, 1.38 times the resistance of L=8
   (operating point of each resistor alone at tt; see Follower with the bridge source).

Phase margin with res and cap low
   With five Miller units, Rz of W=1.41, L=6 and the output stage at 300 uA, the follower gave 58.0 deg at ff_hot
   and 55.7 deg at ss, 1.7 V, -40 C with res and cap low (follower, core extracted), under the 60 deg of the
   budget. There the low MIM capacitance puts the crossover nearest the non-dominant poles. A longer Rz alone
   helps those corners but raises the loop gain above the zero, gm1 (Rz - 1/gm2), which is highest at ss_cold.
   With Rz L=9 and 76 source units the crossover at ss_cold moved out onto that shelf and the margin fell to
   55.8 deg (trial on the same netlists). Cc became six units and Rz L=8 (five units and Rz L=11.5 since,
   see Follower with the bridge source). The smaller M1 (W=100, L=0.5) and fifty
   source units (250 uA) lower gm2, which lowers the shelf, and M1 loads o1 less. The follower gives 69.5 to
   87.2 deg and 5.90 to 10.37 MHz over the three corners and four crossings (signoff sim follower, core extracted,
   before the rework of the null amplifier), and the gain margin at ss_cold rose from 6.8 to 7.3 dB (read from
   the follower's loop data). The output stage keeps 28.0 dB of gain and an output pole 8.85 times the
   unity-gain frequency at ff_hot (output_stage_gain and output_pole, make blocks benches, schematic).

Follower with the bridge source
   The follower bench drove inp from an ideal source, broke the loop with an inductor at inn, which drove inn
   from an ideal source and so left inn's gate capacitance off out, and ran the hold state only. It now feeds
   inp from the 5 kOhm bridge, takes the loop gain by double injection (Middlebrook) at the junction of out and
   inn, and runs hold, phase A and phase B. On the design before the change it gave 4.69 MHz and 53.2 deg at
   ff_hot in hold and phase A and 3.95 MHz in phase B, 4.65 MHz and 52.5 deg in hold and 3.91 MHz in phase B at
   ff, 1.7 V, 85 C, and 3.50 MHz in phase B at ss, 1.7 V, 85 C with res and cap high (signoff sim follower at
   tt, ss_cold and ff_hot with the rows' crossings, core extracted). M1 and M2 (W=320, L=6) each held 7.76 pF
   from gate to source at tt and 7.57 pF at ff_hot (operating point of the follower bench, core extracted; 3.73 pF
   at tt after the change), which puts half of it across inp and inn; with 5 kOhm at inp the differential
   drive falls with a pole near 1/(pi x 5 kOhm x Cgs), about 8 MHz by hand, beside the crossover. In phase B, S1
   adds the null pair (W=400, L=4) across the inputs in the same way. A null pair of W=20, L=1 on trial brought
   phase B at ss, 1.7 V, 85 C within 1% of hold (a copy of the follower bench, core extracted), so the rest of
   the phase-B loss is the null pair's.
   1. M1 and M2 at W=240, L=3 (64 fingers, 2.7 times less gate) and the null pair at W=400, L=1: every locked
      follower row was met, but phase B at ss, 1.7 V, 85 C gave 4.62 MHz against the 5 MHz budget (follower,
      core extracted). The shorter pairs, deeper in weak inversion, took alpha_m to 5.73 and gm,null to
      47.2 uS at ss_cold and the null correction range down to 4.90 mV (make blocks, schematic).
   2. The same pairs with five Miller units and Rz L=9.6, the zero kept with Cc: phase B at that crossing gave
      5.60 MHz and the least margin was 65.4 deg at ff, 1.7 V, 85 C (follower, core extracted), but the block
      rows of the first attempt were still missed.
   3. Each pair at its former W/L with less area: M1 and M2 at W=220.8, L=4.15 (48 fingers, 2.1 times less
      gate), the null pair at W=300, L=2 (2.7 times less), five Miller units and Rz L=11.5, whose zero sits a
      little lower than before. Rz L=13 moved the crossover at ss_cold out onto the shelf above the zero
      (11.1 MHz in hold against 9.7) and was not taken (copies of the follower bench, core extracted). The follower now gives
      5.64 to 9.74 MHz and 65.9 to 84.8 deg over the three corners and the crossings of the rows, every state
      (signoff sim follower, core extracted), the least bandwidth in phase B at ss, 1.7 V, 85 C and the least
      margin in phase B at ff, 1.7 V, 85 C. At ff, 1.9 V, -40 C the hold state's operating point converged only
      by ngspice's transient fallback, which the sign-off notes; phase A, whose own loop sets nout, gives the
      same crossover within 0.1% there. The noise estimate at ff_hot is 50.4 nV/rtHz against 48.9 before,
      because the main path's 1/f grows with the smaller pair (29.2 against 26.4 nV/rtHz), and the sampled
      terms stay at 41.1 nV/rtHz (noise, core extracted). In copies of the noise bench (core extracted), enlarging one group of
      devices at a time fourfold in area split the main path's noise power at ff_hot (before the change) into
      about a fifth each for the pair's, the folding sources' and the mirror's 1/f and the rest for the white
      terms. make blocks met all 118 rows, with alpha_m 5.46 at ss_cold, gm,null 45.65 uS at ss_cold, alpha_n
      7.16 at ff_hot and the null correction range 5.06 mV at ss_cold (schematic).
   The drawn pair keeps its two common-centroid rows and about its width in the core: with 24 fingers of L=3
   a row the pair was 86 um wide, and LVS found vdd joined to nfet sources and drains (make extracted); the 48
   fingers of L=4.15 a row make it 222 um wide against the former 214 um.

Cascode bias at ss_cold
   vbpc left a W=4, L=1 cascode's source only 45 mV above VDSsat at ss_cold. The triode device of the vbpc
   generator went from L=2 to L=6, which gives 107 mV (bias_levels).

Ringing of vhold
   The first vhold replica had a feedback loop onto its 7.3 pF decoupling and rang after a 50 fC kick.
   vhold now comes from the triode drain of the vbnc generator, with no overshoot and 1.7 us of recovery
   (bias_start).

Auxiliary ratio
   The auxiliary pair runs in weak inversion, so its width barely moves alpha_m. alpha_m is set by the
   auxiliary tail current instead (correction).

Gain spread of the channel
   With unit resistors of W=1, L=1.95 the gain of az_gain spread by 1.75% (gain, 1 sigma of 10 samples at tt), which is 87 uV on a 5 mV bridge signal. Units of W=8, L=23.3 (still about 1 kOhm) give 0.13%.

Bias density
   The tail of the primary pair kept 79 mV above VDSsat at ss_cold and the auxiliary headroom fell 27 mV short of
   the 100 mV line (operating, make blocks before the fix). The vbn and vbp reference diodes ran at about 5 uA per
   square, so every mirror device had 150 to 240 mV of VDSsat. The vbn diode and every vbn unit are now four times
   wider, the vbp diode and every vbp unit twice, and the auxiliary pair is W=360, L=0.5 for a lower VSG. The tail
   now keeps 147 mV at ss_cold and the auxiliary headroom 12 mV above its line (operating, make blocks).

Cascode bias
   The current source of the vbpc generator sat in triode at every corner, with vbpc at 40 to 115 mV. At 1.7 V and
   -40 C the gate of a PMOS cascode must sit within about 0.15 V of ground for the folding sources to keep their
   margin, where no NMOS sink can stay saturated. vbpc is now set by one vbp unit into a 2 kOhm res_high_po, about
   10 mV, and the generator has no device in triode (margins, make blocks).

NMOS cascode at ff_hot
   The cascode at o1 kept 98 mV above VDSsat at ff_hot (operating). The cascodes and their replica in az_bias are
   now W=8, and the cascode keeps 154 mV.

Hold level
   vhold had been the drop of the triode device that also sets vbnc, so raising it for the null output moved the
   core's summing nodes up and took the margin of its NMOS cascode. vhold now has a stack of its own (M12 to M14
   of az_bias, 10 uA) at 0.38, 0.46 and 0.52 V at ss_cold, tt and ff_hot (function, CI sign-off run), and the core's
   cascode level stays where it was.

Null path
---------

Noise factor of the null amplifier
   The first null amplifier (pair W=8, L=1 in weak inversion, about 2.8 uA in all) had K = 6.6 by the noise
   bench's method, and the noise bench gave 99 nV/rtHz at ff_hot with sampled terms of 66 and 69 nV/rtHz
   (noise). In this kit's models a weak-inversion nfet shows about twice the textbook
   channel noise, so a pair alone gives K near 2.6, and the flicker of the small pair and the mirror added
   more (null_noise_factor, a copy of the noise bench's fixture). The pair is now large, each fold node has a pfet beside its output cascode with the same gate that
   takes two thirds of the pair current into a local diode, so gm,null is a third of the pair's while the
   input noise follows the whole pair, and the mirror is long. K was then 2.3 to 2.5 (noise, CI sign-off run), and after the bias rework it is 2.5 to 2.7 (noise, .ci/run of the commit that brought the drawn core). Cm and Cm' grew from 40
   to 56 units and Cn and Cn' to 38 units, so that alpha C of each hold is at least 420 pF at ff_hot, and
   gm,null rose to 30 to 39 uS to keep both loop rates between 51 and 84 krad/s.

Noise factor of the null amplifier, second rework
   The estimate was 58.0 nV/rtHz at ff_hot with K = 2.71 (noise, core extracted), against the 51 nV/rtHz of the
   budget. The per-device contributions of .noise at 200 kHz (schematic) put the pair at 37% of the null
   amplifier's input noise, the mirror under nout at 33%, S2's channel at 8% and the auxiliary pair, the folding
   sources and the bias at the rest. The dumps now take nine tenths of the signal current, so gm,null is a
   tenth of the pair's, and the pair carries about 17.5 uA a side at tt at W=400, L=4 (W=300, L=2 since), still in weak inversion at
   ff_hot. The null amplifier draws about 58 uA. The mirror then carries half of the noise, because its current
   is set by the auxiliary pair and by the cascode share, and it has no headroom left for degeneration. The noise
   bench now takes the null amplifier's white level on Cn instead of nout, because the null output is a current
   source and S2's own channel noise appears across S2 alone, never on the hold that is sampled. The old design
   gives 55.8 nV/rtHz at ff_hot this way and the new one 51.3 nV/rtHz the old way. K is now 1.50, 1.52 and 1.65
   at tt, ss_cold and ff_hot, and the estimate is 39.1, 32.5 and 48.6 nV/rtHz (noise, core extracted, with S2
   at W=0.5), and 34.9 to 47.3 nV/rtHz at the four crossings before S2 was resized (noise of crossings.toml).

Cascode share of the fold current
   With the folding sources a nineteenth over the pair, the cascode currents of the null amplifier were 0.09 uA
   at ss_cold. They ran out at 36 to 46 mV on Cn, and the correction range failed (null_correction, schematic).
   The auxiliary pair's current enters below the NMOS cascodes at full strength, while the pair's current
   reaches them divided by the dump. The sources now carry a tenth more than the pair, and the range is 5.06 mV
   at ss_cold.

S2 width for noise
   S2 at W=3 took its share of the null amplifier's noise from 8% to 4% but moved the phase-A injection at tt
   from -0.38 to -1.68 uV input-referred (null_injection, schematic), which adds to the systematic offset, and
   S2 was later made as small as S3 (Charge carried by nout).

Current of stacked sources
   Stacked vbp units lost about 20% of their current to body effect, and the cascode current left after the
   pair swung from 0.33 to 0.72 uA over the corners (null_gain). Narrow pfet_01v8 devices at vbp also carry up
   to 1.9 times their width-scaled current. The null amplifier's folding sources are now mirrored from a
   replica of its tail instead of stacked.

Summing nodes of the null amplifier
   Gain fell to 65 dB at ss_cold (null_gain) with nout 100 mV below vhold, because the summing nodes sat at 0.16 V. A wider
   NMOS cascode and a W=1.2, L=2 diode put them near 0.10 V, and the gain is now at least 74 dB over
   vhold +- 100 mV.

Null gain with vbnc
   With the shared vbnc on its NMOS cascodes, the null amplifier had only 29 to 50 dB (null_gain) with nout between
   0.225 and 0.375 V, because the output cascode was in triode. Its cascodes now take a local gate bias from
   a dense diode that holds the summing nodes near 0.12 V, and the vbnc port of az_null is left unused.

S1 resistance
   At W=20, S1 had 14.7 kOhm at ss_cold, where it is in weak inversion at 0.9 V. At W=36 it has 5.6 kOhm
   (null_switch).

Mirror of the null amplifier
   The null mirror kept 42 to 63 mV above VDSsat with the summing nodes near 0.1 V, under 4 UT at 85 C. Removing the
   NMOS cascode under nout gave the mirror its margin but only 57 dB of gain at W=16, L=8 and 59 dB at L=20
   (null_gain, make blocks), under the 66 dB line, because the mirror's output resistance at 0.38 uA and a low drain
   voltage is only about 40 MOhm. The cascode stays. vhold was raised, and a long diode (L=18) puts the summing nodes
   where the mirror and the output cascode share what is left at the low end of the span. Over vhold +-75 mV on nout
   and +-50 mV on Cn the least margin above the line is 2.4 mV at tt, 5.4 mV at ss_cold and 8.7 mV at ff_hot
   (margins, make blocks), and the null gain is at least 80 dB (null_gain).

Null correction range
   With the bias change the null correction range fell to 4.81 mV at ss_cold (null_correction). The auxiliary tail
   is now 12% wider, which gives 5.21 mV and alpha_n of 7.3 to 9.0, and costs 1.3 nV/rtHz of noise at ff_hot because
   the phase-A loop is faster.

Per-phase decay at ss_cold
   Before the second rework of the null amplifier the fourth phase A after a 5 mV step decayed by 0.616 at
   ss_cold (null_phase_a, make blocks, schematic), above the 0.6 of the budget, and the phase-B loop by 0.653 a
   phase (decay_b of the convergence command, core extracted). Both loops are slowest with their holds away from
   vhold at 1.7 V and -40 C, where the auxiliary pairs compress and alpha_m Cm is largest. The project rows
   nulling_decay_a and nulling_decay_b hold the convergence command's figures to the line at every corner in the
   sign-off. Four attempts were made, each run from a branch of the design with the figures named. The first
   three were not kept, and the fourth is the present null amplifier. The block figures of the attempts come
   from the benches of blocks/blocks.toml on the schematic, run one by one.

   1. Every width of az_null 1.25 times larger, so its currents, gm,null and the pair's gm grow together and the
      sampled noise, kT K/(alpha C), stays put. At ss_cold the fourth phase A decayed by 0.588 (null_phase_a,
      schematic) and the convergence command gave decay_a 0.499 and decay_b 0.570 (core extracted). The noise at
      ff_hot fell to 57.4 nV/rtHz (noise, core extracted). But gm,null reached 50.8 uS at ss_cold, past the
      46 uS of the row null_gm, and gm,null/(alpha_m Cm) reached 90.8 krad/s at ff_hot (null_rate, schematic), past the 84 krad/s of
      null_rate_main, which is a third of 2 pi x 4 MHz/100, the stability line of the nulling loop taken at the
      least unity-gain bandwidth that the specification allows.
   2. Every width of az_null 1.15 times larger. The main-loop rate at ff_hot stayed at 83.7 krad/s (null_rate,
      schematic) and the fourth phase A decayed by 0.598 (null_phase_a, schematic), but decay_b was 0.603
      (convergence at ss_cold, core extracted) and gm,null 46.2 uS at ss_cold (null_rate, schematic).
   3. The main auxiliary tail M14 at W=15 instead of 13, which lowers alpha_m and so alpha_m Cm. decay_b at
      ss_cold fell from 0.640 to 0.582 (convergence with --schematic, both runs on the schematic), about 0.595
      on the extracted core if the difference carries over, but alpha_m fell to 4.19 at ff_hot (correction,
      schematic), under the 4.5 of the row alpha, and phase A is unchanged.

   4. The null tail and its replica at L=2.35 against the L=2 of the vbn reference, so that the tail carries
      relatively more current at ss_cold than at ff_hot (L=6 gave a ratio of 1.55, L=2 gave 1.20), inside the
      second rework of the null amplifier (Noise factor of the null amplifier, second rework). gm,null is 45.4,
      38.7 and 33.8 uS at ss_cold, tt and ff_hot, a ratio of 1.35 against 1.30 before, with null_rate_main at
      72.2, 72.9 and 81.3 krad/s (null_rate, schematic). null_decay_4 is met at 0.587 at ss_cold
      (null_phase_a, schematic, with S2 at W=0.5), because phase A runs at gm,aux/Cn and the auxiliary tail is
      19% wider. decay_b at ss_cold fell to 0.604, with decay_a at 0.512 (convergence, core extracted, with S2
      at W=0.5). After the 10 mV injection the core's hold sits 61 mV from Cm', where its auxiliary pair needs
      8.17 mV of hold for 1 mV against an alpha_m of 5.50 at the centre (the phase-B parameter deck). A decay_b
      of 0.6 then needs about 46.6 uS at ss_cold. The rate line would allow that, at about 83.5 krad/s at
      ff_hot with the new spread, but it is above the 46 uS of null_gm.

   Every attempt met phase B only by taking gm,null past null_gm, the main-loop rate past its line, or alpha_m
   under its window. The auxiliary pair of the core cannot take more overdrive to compress less, because its
   headroom at ss_cold was 3.9 mV above its line (operating, make blocks, schematic; 4.9 mV with the smaller
   primary pair). nulling_decay_b therefore carries the four records as out_of_reach in signoff/az_opamp.toml and
   stays listed in signoff/pending with its best figure, 0.602 at ss_cold since the smaller pairs (0.604 before). The channel is within 10 uV of its final error from the third period on at
   every corner (function, core extracted).

Noise of vhold on the dummies
   S2' and S3' sample vhold onto Cn' and Cm' every period. vhold came straight from the M13/M14 stack of
   az_bias, about 500 nV/rtHz at 10 kHz and 130 nV/rtHz at 100 kHz with Cn' on it at tt (.noise of a copy of
   the noise bench, blocks from their schematics). The nulling loops follow vhold only within their noise bandwidths of 16 to 24 kHz, so the
   rest stays on each dummy when its switch opens, and the auxiliary pair takes it as a correction error. The
   noise bench had taken the null amplifier's white floor on V(cn) alone, where Cn follows Cn' and the dummy's
   noise cancels, and gave 39.1, 32.5 and 48.6 nV/rtHz at tt, ss_cold and ff_hot. It now takes the null path
   on the held difference of each phase, V(cn) - V(cnr) in phase A and V(cm) - V(cmr) in phase B, referred to
   the null amplifier's input by a source between S1 and the null amplifier. On the old az_bias the floors
   were then 62.8 and 94.1 nV/rtHz at tt and the estimate 103.3, 84.5 and 122.8 nV/rtHz (noise, core
   extracted). With S2' and S3' fed from an ideal source at vhold's level the same floors were 26.2 and 29.0
   nV/rtHz (a copy of the bench at tt, core extracted).

   The vhold port of az_bias is now fed through R2, a res_high_po of W=0.35 and L=2000 (1.99 MOhm at tt, operating point of the resistor alone),
   with the 7.2 pF of decoupling on the port. With a dummy on vhold the corner is near 1 kHz. Copies with
   L=1000 and L=3000 gave phase-B floors of 32.0 and 31.4 nV/rtHz at ff_hot (copies of the bench, core
   extracted). M15, a minimum nfet on preset,
   bypasses R2 while preset is high, because R2 alone would take about 0.7 ms to charge the 345 pF of holds
   from power-up. S2' and S3' draw and return the same channel charge over a period, so R2 carries no DC
   current and vhold keeps its level. The floors were then 25.3 and 25.9 nV/rtHz at tt, and the estimate
   39.4, 32.7 and 48.9 nV/rtHz at tt, ss_cold and ff_hot with sampled terms of 31.7, 25.6 and 41.1 nV/rtHz
   (noise of the .ci/run before the smaller pairs of Follower with the bridge source, core extracted), and 35.1 to 47.7 nV/rtHz at the four crossings (noise of
   crossings.toml). At 10 kHz the densities on the held differences are 31.3 and 38.7 nV/rtHz at tt and 37.1
   and 45.2 nV/rtHz at ff_hot, above the floors by the null amplifier's flicker and, in phase B, the main
   path's own noise. The estimate takes the floors, as before, and with the 10 kHz densities in their place it
   would read 49.8, 42.2 and 60.9 nV/rtHz (arithmetic on the same run).

   The model's parameter decks then read share_m as 0.38 and missed model_agreement by 3.7 mV at tt
   (convergence), because they take vhold as the reference of their probes and stand-in holds, which R2 no
   longer allows. The benches that include bias_reference.spice hold the bypass on, and the command gives its
   earlier figures again (agreement 1.81, 1.09 and 2.10 uV in the .ci/run).

Settling of vhold behind R2
   With R2 in place the function bench at ss, 1.7 V, 85 C with res and cap high left 2.96 uV of error after 50
   cycles, against 0.10 uV before, settled from cycle 15, and vhold moved 3.6 mV from the first phase on
   (function of crossings.toml, core extracted). When preset fell at 90 us the stack had not settled with the
   345 pF of holds on it (a time constant near 17 us there), and vhold then followed it through R2 with a time
   constant near 0.2 ms, so the dummies drifted through the 50 cycles and both loops trailed them. The stack
   now carries 20 uA with M12 and M13 twice as wide and M14 as two fingers of its old width. The same bench
   gives 0.11 uV, settles from cycle 1, and vhold moves 0.18 mV. One M14 of W=3 in a single finger gave vhold
   20 mV lower, because the threshold of the narrow finger sets the level (copies of that run). In the
   .ci/run vhold moves 0.07 mV at most and the channel settles from the first period at every corner.

Overload recovery with the filtered vhold
   Five periods at the upper rail at ff, 1.9 V, 85 C with res and cap high, with no mismatch sample, now take 6
   periods to recover against 4 before (overload of crossings.toml on both designs, core extracted). With the
   filter, V(cm) - V(cmr) falls from 2.55 mV at the end of the overdrive by about half a period,
   the phase-B loop's own decay. Before it, vhold was kicked by about 1 mV at the end of the overdrive, Cn - Cn'
   swung by -0.13 and then +0.22 mV, and the null amplifier's error that this left drove Cm back by 0.16 to 0.3
   a period in the first three periods. R2 at L=1000 gave 6 periods as well. Every overload row holds at the
   corners (4 to 7 periods in the .ci/run) and at the crossings (4 to 9 periods, the 9 at the lower rail at
   ss, 1.7 V, 85 C with res and cap high, where the design before the filter also took 9).

Overload
--------

Overload recovery
   While out is clipped by a 30 mV bridge signal for five periods, the null amplifier sees about 21 mV in every
   phase B and winds V(cm) - V(cmr) by 170, 121 and 219 mV at tt, ss_cold and ff_hot. When the signal returns to
   5 mV, the clipped output leaves only 2.7 to 4.6 mV of error, which unwinds Cm by about 11 mV a period at tt, so
   out stays at the rail for about 13 periods before the loop's own decay takes over. The channel was back within
   10 uV of its earlier error after 22, 21 and 22 periods (overload, core extracted, with the reworked output
   stage and the first null amplifier), and after 23, 22 and 23 periods with mismatch sample 2, against the 20
   periods of the budget. The output stage before its rework also gave 22 at tt, and an intermediate one at
   300 uA gave 20 at ss_cold. Four attempts were run on copies of the overload deck with the core extracted, each
   with ideal elements that are not product:

   1. The loops held through the sequencer's hold input while out was within 100 mV of the rail. The two periods
      of synchronisation let Cm wind 73 to 102 mV, out stayed clipped after the overdrive, and the loops never
      resumed.
   2. A re-preset on a clip. A comparator flags out within 150 mV of either rail, and the sequencer, given a clip
      input through a two-stage synchroniser and run in Icarus, raises preset and drops en at the edge after the
      clip has been seen at two successive edges with en high, then releases preset three edges later as after
      reset. The channel recovered in 5, 4 and 4 periods, and in 6, 6 and 5 with mismatch sample 2. vhold jumped
      by 19 to 36 mV when the wound Cm was tied to it with the phases stopped, and was back within 0.1 uV when en
      rose at tt. A nine-period overdrive re-preset twice and recovered in 1 period at tt.
   3. A clamp of nout at vhold +-100 mV. The hold moved 100.3 to 100.4 mV and the channel recovered in 16, 18 and
      14 periods, with the nulled error unchanged. A device clamp so close to vhold would leak into nout, where
      every pA costs about 0.06 uV of offset, and it sits just outside the swing that the correction range needs.
   4. A re-preset held until the clip has ended. Recovery took 1 period at every corner, because the deck without
      mismatch has almost no raw offset, but if the channel clips with the loops open, preset never falls, so this
      form can lock up.

   With the second null amplifier and S2 as small as S3 the overload bench gives 22, 21 and 21 periods at tt,
   ss_cold and ff_hot, with V(cm) - V(cmr) wound by 194, 151 and 237 mV (overload of the .ci/run, core
   extracted). The second form is the one to build. It needs a clip detector of two rail comparators biased from the
   amplifier's own bias (a leaf cell with a clip port on az_opamp and on every deck that instantiates it), a
   clip input of az_sequencer with its testbench, reset test and flow, and the overload bench run through the
   routed sequencer. Its restart showed 30 uV at tt when en rose 35 us after the clip had ended against 4 uV at
   55 us, so some node recovers from the clip over tens of microseconds, which was not traced. Instead of the
   restart, the phase-B loop is now frozen while the output is clipped (the notes below, from Arming of the
   freeze on), and the row is tightened to 10 periods.

Arming of the freeze
   az_sequencer's clip input passes a two-stage synchroniser. With both stages reset low, as the hold
   synchroniser is, the sequencer counted their reset values as two clip-low samples and raised arm at the
   fourth rising edge after rst_n was released, with the output still clipped by the 10 mV offset. The logic
   bench gave 1580 failed checks on the RTL (scripts/logic.tcl on a copy with that change). Both stages are now
   reset high, and the bench gives no failed check on the RTL and on the routed gates. The planted fault
   arm_at_reset raises arm at the first edge after reset, and the model's phase-B loop then stays frozen with
   the output at the rail, as a freeze latch released only by clip low would (3074 failed checks on the RTL,
   6148 with the gates rebuilt, scripts/logic.tcl on a patched copy). Since the model unwinds a frozen phase B
   (A freeze that locks, below), it nulls that clipped start after all, and the fault shows in the order of arm
   and clip: 370 failed checks on the RTL and 740 with the gates rebuilt (the same run on the present model). In
   the transistors the 15 mV start at ss_cold still converges to 29.7 uV with the fault, while arm rises 124.6 us
   before clip first falls (convergence_clipped on a patched copy, core extracted), so the fault aims at the row
   clipped_start_arm.

Clip detector on o1
   The gain-of-100 channel with its loops held (swing, DC sweep of the bridge, core extracted) keeps its incremental
   gain within 1% of the mid value from 0.049 to 1.735 V at tt, from 0.037 to 1.654 V at ss_cold and from 0.065
   to 1.800 V at ff_hot, and a clipped output reaches 0.008 and 1.758 V, 0.007 and 1.667 V, and 0.010 and
   1.849 V. A level on out referred to vdd would have to lie 33 to 46 mV under vdd at ss_cold and 51 to
   101 mV under it at ff_hot, which do not overlap, and the lower rail leaves 18 to 38 mV, so no comparator of
   out against a fixed or rail-referred level meets the level line at every corner. The drive of the output
   stage separates the two states widely. At the upper rail the output NMOS M1 is off, while it still carries 12
   to 30% of its quiescent current at the edge of the swing, and at the lower rail o1 rises to the first
   stage's saturated level, far above its level at the edge. az_clip therefore senses o1, and its ports are
   vdd, vss, o1, vbp and clip. The upper comparator sets one finger of M1 (W=10, L=0.5, gate on o1) against a
   narrow copy of the vbp source, the lower one sets a long NMOS on o1 (W=0.42, L=12) against vbp copies, and
   each has a switched vbp source for its hysteresis. o1 sees only the gates of these two devices and a wire
   estimate of 10 fF, and the follower at tt gave 7.23 MHz and 78.9 deg with the detector, against 7.23 MHz
   and 79.0 deg before it (follower, core extracted).

First sizing of the upper comparator
   With a W=4 finger against a W=1, L=2 vbp copy the upper comparator tripped at o1 = 0.607 V, where out was
   1.729 V at tt, inside the swing (a scratch copy of the clip bench on a prototype of the cell, schematic). The
   W=1 copy carries 1.03 uA at tt, not the 0.64 uA that a 400th of the 255 uA of the output source would give,
   and a finger at 0.9 V of drain carries a 24th of M1's current at out's level rather than a 25th. With a
   whole finger of M1 (W=10) the detector trips with M1 near 5% of the source current and releases near 8%,
   which puts both levels between the edge of the swing and the clipped level at every corner.

Hysteresis lost in a DC sweep
   The swing bench first took the clip levels from DC sweeps of the bridge up and down. Every point of the held
   amplifier was solved by dynamic gmin stepping (242 of 242 points at tt, and the same with az_core, az_output
   and az_bias alone), which resets the comparators, so the trip and release levels came out equal (1.748 V at
   the upper rail, a scratch copy of the swing bench, schematic). The levels now come from a transient ramp of
   the bridge, 24 mV in 200 us each way, and agree within 0.3 mV with a ramp four times slower. The ramp is not
   fit for the swing itself: its 1% edge at tt moved from 1.742 V (swing, core extracted) to 1.749 V (a scratch
   copy with the slower ramp, schematic) against 1.735 V from the DC sweep, so the swing still comes from a DC
   sweep at 40 uV a step.

Delay of the detector
   In copies of the overload bench with a 30 mV and a -20 mV bridge signal the first stage moved o1 at 0.38 to
   0.78 V/us while out was at a rail (tt, ss_cold and ff_hot, schematic), and the clip bench moves o1 at 0.4 V/us.
   A slower o1 gives a longer delay at the lower rail, 33, 14 and 5.8 ns at 0.4, 1 and 4 V/us at tt (clip and
   copies of it at the faster rates). At the upper rail out lags o1, and clip rises 166 to 183 ns before out
   reaches its trip level. The clock generator adds 0.79 to 1.25 ns from clip to p2 (clock).

Freeze latch in the clock generator
   The latch is a pair of cross-coupled NAND gates, set by NAND(arm, clip) and released by NAND(phase A,
   NAND(arm, clip)), so a set always wins, and p2's NAND takes its third input from the latch. With its 18
   devices the dead time at ff_hot moved from 79.50 to 79.52 ns and the skew at ss_cold from 0.28 to 0.29 ns, and
   the static current at ff_hot rose from 626 to 735 nA against 1000 nA, from the leakage of the new gates
   (clock, schematic, before and after).

   ======================================== ========= ========= =========
   Figure                                   tt        ss_cold   ff_hot
   ======================================== ========= ========= =========
   trip and release at the upper rail        1.752,    1.661,    1.842,
                                             1.750 V   1.659 V   1.839 V
   trip and release at the lower rail        15.7,     11.9,     19.3,
                                             25.6 mV   19.0 mV   31.5 mV
   margin to the swing, upper and lower      14.9,     5.5,      39.8,
                                             23.8 mV   17.6 mV   33.8 mV
   margin to the clipped output (swing)      6.1,      5.8,      6.9,
                                             7.3 mV    5.3 mV    9.4 mV
   current of az_clip, worst state           1.51 uA   1.52 uA   1.57 uA
   delay at the upper and lower rail         -178,     -183,     -166,
                                             33 ns     25 ns     41 ns
   clip to p2 falling                        0.96 ns   1.25 ns   0.79 ns
   ======================================== ========= ========= =========

   The levels and margins come from the swing bench with the core extracted, the current and delays from the
   clip bench and the last line from the clock bench, both on the schematics.

   At ff, 1.7 V and 85 C with res and cap low the swing ends at 1.614 V, clip rises at 1.654 V and falls at
   1.652 V, and the clipped output reaches 1.660 V (swing, crossing ff_low_supply_hot, core extracted).

A freeze that locks
   Whatever Cm took before the freeze acted pushed out towards the rail once the signal returned, and a signal
   near the edge of the 1% swing then kept out beyond the release level, clip high and the freeze set until the
   sequencer's timeout. A step of the bridge from 0 to the full-scale 7 mV, landing 3 us into a phase B and held
   for ten periods, froze all ten phases B at ss_cold with V(cm) - V(cmr) wound by 6.68 mV (a copy of the
   overload bench with that step, core extracted, before the change). After the -30 mV overdrive at ff_hot one
   phase B at full scale was still frozen (overload_low, core extracted, before the change).

   The null amplifier now tells the clock generator which way the main loop's error points. In a frozen phase B
   S1 still takes nip to inp, while S3 and S3' stay open, so the unloaded nout runs to the null amplifier's high
   or low level within about half a microsecond. az_clip reads it as null_up, and az_clockgen samples clip_high
   XOR null_up at the end of each frozen phase B. When the null amplifier pulls out away from the rail that clip
   reports, the wound hold is what keeps out clipped, and the next phase B runs with S3 closed. Otherwise the
   overdrive is real and the next phase B stays frozen. The new ports are:

   ========= =========== ==============================================================================
   Port      Cell        Function
   ========= =========== ==============================================================================
   nout      az_clip     input, the null amplifier's output, read only while sense is high
   sense     az_clip     input, high in a frozen phase B with S3 open
   clip_high az_clip     output, the upper comparator alone, buffered as clip is
   null_up   az_clip     output, high while nout lies above the hold span, low while sense is low
   clip_high az_clockgen input of the unwinding latches
   null_up   az_clockgen input of the unwinding latches
   p2        az_clockgen output, phase B with en for S1 and its dummies, never frozen
   p2m       az_clockgen output, phase B with en for S3 and S3', held low by the freeze unless unwind is set
   sense     az_clockgen output, the gate of the master latch, to az_clip
   ========= =========== ==============================================================================

   A master latch (transmission gates, with a NAND on freeze in its loop) is transparent while sense is high and
   takes clip_high XOR null_up from a pair of transmission gates. A slave latch of the same kind copies it during
   phase A, and its output unwind lets p2m run through the next whole phase B. freeze clears both latches while it
   is low, so an unwinding lasts until the phase A that releases the freeze, and p2m, which rises only with a
   phase B, falls inside one only when the freeze sets there. p2m has its own NAND3, pass gate and output
   inverter, as p2 has, and p2's NAND3 keeps its third input tied on so that both switch together. The new
   pfets are L=0.3, because a pfet of L=0.15 leaks 44.8 nA per um at ff_hot against 0.002 nA at L=0.3 (a scratch
   deck of one off device each), and the clock bench's static current at ff_hot stays at 735 nA against 1000 nA.

   The detector of az_clip is two stages fed from vbp and enabled by sense. M27 (W=0.42, L=2, gate on nout) sinks
   against a W=2, L=2 vbp copy of about 2 uA, and M31 (W=0.42, L=1) against a W=1 copy, followed by two inverters.
   While sense is low the load switches are open and M28 and M32 hold both inner nodes at vss, so M27 has drain and
   source at vss, draws nothing, and no node of the detector moves whatever nout does. Its gate adds at most about
   7 fF to nout (0.84 um2 of thin oxide), and the offset with no mismatch sample at tt moved from +0.077 to +0.099
   uV (offset, core extracted). In the clip bench the null amplifier drives nout through az_switches, with Cn
   nulled in phase A, and 1 mV or -1 mV on its input in each frozen phase B (clip, schematic):

   ============================================== ========= ========= =========
   Figure                                         tt        ss_cold   ff_hot
   ============================================== ========= ========= =========
   nout at the null amplifier's high level        1.124 V   1.215 V   1.046 V
   nout at its low level                          0.071 V   0.055 V   0.087 V
   vhold                                          0.457 V   0.379 V   0.518 V
   nout as null_up rises, as it falls             0.815,    0.862,    0.767,
                                                  0.776 V   0.821 V   0.731 V
   lower level above vhold + 100 mV               219 mV    342 mV    113 mV
   high level above the upper level               309 mV    353 mV    279 mV
   p2 rising to null_up rising, 1 mV              0.45 us   0.53 us   0.38 us
   az_clip current in a frozen phase B            2.44 uA   2.29 uA   2.79 uA
   ============================================== ========= ========= =========

   The two levels differ because nout slews through them at about 1 V/us. clip_high rises and falls at the same
   levels of out as clip at the upper rail (clip, schematic). In the clock bench the freeze acts on p2m within 0.81
   to 1.36 ns of clip (0.79 to 1.25 ns on p2 before), the dead time is 79.5 to 121.4 ns, and every row of the four
   unwinding cases is met at the three corners (clock, schematic).

   With the change, the full-scale step of the copy freezes one phase B at ss_cold and V(cm) - V(cmr) moves by
   0.006 mV over the ten periods, and it freezes none at ff_hot. The error is within 10 uV of its earlier mean 7
   and 6 periods after the step back (6 before the change at ss_cold, where the step back met a frozen loop).
   After the five periods of 30 mV the channel recovers in 8 and 3 periods at ss_cold and ff_hot, after -30 mV
   in 7 and 6, with six frozen phases B over each overdrive and none at full scale (overload and overload_low
   with no mismatch sample, core extracted, frozen phases counted on p2m in copies of both benches).

Frozen phases in the overload benches
   The overload benches first counted frozen phases B on p2 of az_opamp, which the freeze no longer touches once
   S1 and S3 have phases of their own, so frozen_full_scale and frozen_overdrive read 0 whatever happened. They
   now count on p2m, the phase of S3.

Timeline of the overload benches
   The first overload benches held the full-scale signal from power-up and overdrove the bridge from the sixth
   nulling period. With the offset row's mismatch samples the channel was still settling there: in the fifth
   period the error of the 15 samples lay 5 to 29 uV from its final level, and 7 of them read 21 periods, no
   recovery, because the error before the overload was not yet the level it settled to (overload, five samples
   a corner, core extracted, the freeze without unwinding). After the overdrive the same samples came within
   10 uV in 3 or 4 periods. The benches now step the bridge from zero to full scale 3 us into the phase B of the
   sixth period, which is also the step of C1 in the design review, and overdrive it from the 21st.

Unwind latch flipped by a time step
   At ss_cold, on mismatch sample 5, the slave of the unwinding latches fell from 1.7 V to 0.05 V in one time step
   of 1.4 ns at 303.07 us, inside an unwinding phase B, with none of its inputs moving; p2m fell and one phase B
   at full scale counted as frozen (overload, five samples, core extracted, and a probed copy). At reltol 1e-5 the
   latch held until the phase A that released the freeze; trtol=1 did not help. The latch nodes had no wire
   load, only the gates and junctions of minimum devices. Each of the twelve storage and feedback nodes of the
   freeze, unwinding and enable latches now carries a wire estimate of 3 fF, and the five samples then kept
   unwind set until their releasing phase A (the probed copy at reltol 1e-4).

   The loads did not cure it. At the crossing ss, 1.7 V, 85 C with res and cap high the lower-rail overload took
   14 periods to recover, with Cm wound by 23 mV: in one step of 5.2 ns at 523.891 us, 50 ns before clip rose,
   the freeze latch and the slave both went high with clip still at 0, so the first phase B of the overdrive ran
   unfrozen (overload_low in make crossings, core extracted, and a probed copy). With 10 fF on the latch nodes the
   freeze latch still set early at the same instant, at reltol 1e-5 the latches held, and with Gear integration
   at reltol 1e-4 the freeze set as clip rose and the channel recovered in 8 periods. Trapezoidal integration
   rings on the latches' nodes, as the block benches of the clock generator had shown, so the whole-amplifier
   configurations now integrate by Gear. The offset with no mismatch sample is +0.099, +0.121 and -0.051 uV at
   tt, ss_cold and ff_hot with Gear (offset, core extracted), against +0.099 uV at tt with trapezoidal steps on
   the same design, and the function bench at ss_cold took 163 s of CPU against
   133 s with trapezoidal steps (signoff sim function, two runs side by side on an otherwise idle machine), over
   the 2 min that the budget allows for a 50-cycle run.

Rise of p2m inside a phase
   The clock bench flags a rise of p2m while p2 has been high for a while, from copies of p2 and p2m through RC
   lags. With a 10 ns lag on p2m it read 0.14 V, under its 0.17 V line, on a netlist whose slave latch was
   transparent in phase B, where p2m fell for a few nanoseconds when the freeze set and rose again. With a 1 ns
   lag the same netlist reads 0.67 V and the design 0.0095 to 0.0097 V (clock, schematic, the first at tt on the
   patched netlist).

Operating point of the unwinding latches
   The detector's enable read 1.81 V at 5.0 us in the first clock bench at tt, because the operating point left
   the freeze latch set until the first phase A released it. The window of sense_idle starts at 6 us. The held
   benches force the storage nodes of both new latches low, as they force the enable and freeze latches.

Systematic offset
-----------------

Charge carried by nout
   With no mismatch sample the offset bench gave -1.63, -1.27 and -2.12 uV at tt, ss_cold and ff_hot (signoff sim
   offset --samples 0 --schematic), the same sign at every corner, and the null amplifier settled with inp - inn at
   +1.70 uV over phase B at tt. The steps of the holds when their switches open, under 0.2 uV input-referred, do not
   explain it. A copy of the offset bench that probed the last clock period at tt showed nout falling by 21 mV
   when S2 opened at the end of phase A and by 12 mV when S3 opened at the end of phase B, with no recovery in the
   dead time, and Cm falling by 2.4 uV when S3 closed. Each switch leaves half of its channel charge on nout,
   which floats in the dead time, and that charge joins the other hold when the next switch closes. S2 was W=1
   and S3 W=0.5, so each cycle moved a net charge of about half of S3's channel from Cn to Cm, and the null
   amplifier had to return it in phase B with a mean input error of about 1.7 uV. The runs were made one change at
   a time on the schematic with no mismatch sample:

   ======================================== ========= ========= =========
   Change                                   tt        ss_cold   ff_hot
   ======================================== ========= ========= =========
   none                                     -1.63 uV  -1.27 uV  -2.12 uV
   S2 and S2' W=0.5, as S3                  -0.13 uV  -0.04 uV  -0.36 uV
   S3 and S3' W=1, as S2 (S2 unchanged)     -0.20 uV
   ======================================== ========= ========= =========

   Either way the charge that each switch leaves on nout is taken back by the other. A half-size dummy on nout
   would not do for S3, whose half would be narrower than the kit's minimum width, and the core is drawn, so S2
   and S2' are now W=0.5 like S3 and S3'.

Clock generator
---------------

Dead time at the crossings
   With a 22 x 22 um delay capacitor the dead time fell to 60 ns at ss, 1.7 V, -40 C with res and cap low
   (clock, run on that crossing during design).
   A 24 x 24 um capacitor centres the window at 74 to 135 ns over the corners and crossings.

Drawn core
----------

layout/az_core.tcl draws az_core from the kit's generators into build/layout (make layout), and
signoff/az_core.toml signs it off on its own. The hold capacitors fill the south of the cell as one array of
18 by 9 units of 30 x 30 um, whose outer ring of 50 units is dummy, with each dummy's top plate strapped to
its own bottom plate. The 112 active units form 16 columns of 7 in the column order cm, cmr, cmr, cm repeated,
so that Cm and Cm' share one centroid. Each column is strapped in metal5. The cm columns step down to metal4
just north of the array and pass under the cmr bus in metal5 to reach the cm bus in metal4. S3, the two
preset switches and S3' sit in one row above the west end of the buses, in the order S3, M19, M20, S3', each
pair mirrored about the row's centre. p2 rises from S3 and from S3', and preset from the middle of the row.
Both reach the west edge 12 um north of nout, which leaves west between vss lines under a vss plate. The hold
nodes leave on the south side of the row, so no clock line crosses cm or cmr. North of the buses, and
mirrored about the cell's centre line, lie the auxiliary pair (one row a b b a ... of 72 fingers and two end
dummies in an n-well on aux_source, with M14 in a well of its own), the primary pair (two rows of 48
fingers in the same order, the second row mirrored, with two end dummies each), then M10 M8 M3 M9 M11, and
M6 M4 M17 M18 M5 M7 under the vdd strap. The end dummies have gate, drain and source on the net of the
outer source, so LVS drops them.

The cell is 573.5 x 353.7 um (202,800 um2), and Magic finds 11.0 pF of wiring (make extracted), mostly the 80 fF of
metal4 to metal3 beside each capacitor unit. The step of V(cm) - V(cmr) when p2 falls, with nout tied to
vhold so that only the drawing can split the two holds (core_injection), is -0.023 to -0.032 uV over the
three corners on the extracted core (signoff run signoff/az_core.toml after the clock lines were moved away
from nout).

Clock coupling into nout
   The first drawn core brought p2 in metal2 from the west edge 1.7 um beside nout for about 23 um, and the
   extraction held 0.70 fF between them. The charge of each rising p2 edge joined Cm when S3 closed, and the
   offset with no mismatch sample at tt was +4.02 uV with the core extracted against -1.63 uV on the schematic.
   p2 now rises in metal2 from S3 and from S3', preset in metal3 from the middle of the row, and both run west
   to the edge 12 um clear of nout, beyond the extraction's 8 um halo. nout leaves west in metal2 between two vss
   lines in metal2 under a vss plate in metal3. The extraction holds 0.019 fF from p2 to nout and none from
   preset. Of that, 0.016 fF lies inside the kit's cell of S3 between its gate pad and its drain contact (Magic
   on the cell alone), so the p2 via stands 0.3 um off the pad on the side of cm, and S3' mirrors it. Both
   clock lines see cm and cmr within 0.0021 fF (coupling rows of signoff run signoff/az_core.toml). Before S2
   was resized (see Charge carried by nout), the offset with no mismatch sample lay within 0.09 uV of the
   schematic at every corner (signoff sim offset --samples 0), about what 0.019 fF from a 1.8 V edge gives at
   1 uV for every 0.35 fC.

   ========= ========= =========
   Corner    Schematic Extracted
   ========= ========= =========
   tt        -1.633 uV -1.547 uV
   ss_cold   -1.272 uV -1.183 uV
   ff_hot    -2.119 uV -2.049 uV
   ========= ========= =========

   With both repairs the offset with no mismatch sample is +0.011, +0.095 and -0.211 uV at tt, ss_cold and
   ff_hot with the core extracted (signoff sim offset --samples 0, before the rework of the null amplifier and
   the output stage).

Injection on Cm
   The model took dV_cm from a bench that held nout at vhold from an ideal source. That source takes up the
   charge S3 releases on its nout side, and the step read -0.02 uV, while the offset bench showed V(cm) - V(cm')
   stepping by -1.06 uV at the last p2 edge. The injection deck now settles the channel in phase B as the
   phase_b deck does, with the null amplifier driving nout through S3 and Cn and Cn' held by preset, and lets
   p2 fall in 1 ns. The step is -0.90, -0.45 and -1.51 uV at tt, ss_cold and ff_hot with the core extracted,
   and within 0.03 uV of that on the schematic. The model's residual after 10 mV injected is then 14.46, 14.96
   and 13.86 uV against 12.99, 13.47 and 12.00 uV for the transistors, an agreement of 1.47 to 1.86 uV where it
   was 3.09 to 3.78 uV (signoff sim convergence, core extracted, before S2 was resized). The core's own
   configuration lists az_core alone, and a deck there that instantiates az_null stops on an unknown subcircuit,
   so core_injection still holds nout at vhold and measures only the split of the drawing. With the redrawn core
   it stopped at ss_cold with a time step too small at a corner of the p2 edge, on the branch current of the
   ideal preset source. It now takes the abstol of 1e-12 and chgtol of 1e-16 of null_injection, which leave its
   tt figure unchanged to five digits.

Sizes from the bias rework
   The core was first drawn with the sizes of the first cut. With the auxiliary pair at W=360 in 72 fingers of
   5 um its row grew past the trunks of the summing nodes, which then crossed its drain columns (met2.2 in the
   script's own check), and the cascodes at W=8 in two fingers shared a ring side with the tail's 2 um fingers,
   whose contact rows did not line up (42 mcon.2 errors in the sign-off's Magic run). The auxiliary pair is now
   36 fingers of 10 um and the cascodes 4 fingers of 2 um, in the schematic and the drawing alike.

Rings of different heights
   The generators' guard rings were first shared between neighbours of different heights and with the pair's
   own tap ring. Their contact rows did not line up, and the full rules gave 16 mcon.2 errors. Only rings of
   equal height now share a side (M3 with M8 and M9, and the whole pmos row). The others stand 1.2 um apart
   and reach each other in metal1.

A tail tied through the substrate
   The rings of M3, M8 and M9 touched no other ring, so M3's source reached vss only through the substrate,
   which the sign-off's LVS refuses. A metal1 strap now joins their ring to the pair's tap ring.

Phase margin with the extracted core
   The follower's margin at ff_hot fell from 61.7 deg on the schematic to 57.6 deg with the core extracted
   (signoff sim follower). Narrowing the pair's buses from 1.0 to 0.4 um gave 58.1 deg. With that drawing
   the core gave 61.0 deg without its extracted wiring and 60.6 deg without only the wiring of fold_out and
   fold_ref, so the folding nodes cost most of the loss. About 100 fF sits on each, mostly on the drain
   columns beside the gate fingers of the primary pair (41 fF from fold_out to inp alone). Shorter contact
   rows on the pair's columns gave 0.2 deg more and were not kept.

CPU time of the extracted core
   Magic writes each finger as a device, so the extracted core holds 166 transistors where the schematic has
   20, and a 50-cycle offset run at ss_cold took 235 s of CPU (signoff sim offset --samples 0), against the
   2 min of the budget. scripts/fingers.tcl joins the fingers of each device into one device with nf, as the
   schematic writes it, and make extracted writes that netlist for signoff/az_opamp.toml. The same run then
   took 110 s (76 s on the schematic). The offset of that run moved from 3.477 to 3.484 uV and the
   follower's margin at ff_hot from 58.1 to 58.5 deg.

Benches and tools
-----------------

Operating point of the clock generator
   az_clockgen takes en only while both phases are low, so with the clock stopped its enable latch keeps
   whatever state an operating point gives it, and en has no effect. In the first noise bench the main
   channel, meant to be held with clk and en low, came out of the operating point in phase B at ss, 1.7 V,
   85 C with res and cap high (make crossings, schematic). The closed phase-B loop added the null
   amplifier's noise and 10% of peaking near 16 kHz, and the noise read 97 nV/rtHz. The open_loop,
   follower and noise benches now force the latch's internal node to the state they need (hold, or enable
   for the benches held in phase A or B); with it forced the same crossing gives 50 nV/rtHz. In use the
   latch takes en at the first dead time after the clock starts.

Hold nodes in an operating point
   With en low the hold nodes settle in an operating point at about 8 mV (convergence at tt), set by junction leakage, not at
   vhold. The convergence command therefore takes vhold from an operating point first and starts every hold
   capacitor there with .ic, so that only the injected 10 mV is nulled. Started from the leakage level, the
   first phase B swung the output to the negative rail and the overshoot read 89% at tt (convergence). The open_loop,
   follower and noise benches tie the four hold nodes to vhold through 1 GOhm, which sets their operating
   point where nulling leaves them and adds under 0.2 nV/rtHz at the input at 10 kHz by hand calculation (not simulated).

Records of an unreachable row
   The first out_of_reach of nulling_decay_b gave the four attempts as text, and the sign-off reported the row as
   an error, because it takes each entry as the path of a record file (.ci/run on a clean clone). The records are
   now doc/attempts/nulling_decay_b_1.rst to _4.rst, and the row reads as unmet and recorded as out of reach
   (signoff run --only spec, then the next clean-clone .ci/run).

Tolerance run with a missed row
   make tolerance first stopped after the coarse run, because signoff sim exits 1 when a row is missed as well as
   when a run fails, and the offset with the first drawn core missed offset_nominal. The two signoff sim lines now
   may fail, and the comparison that follows fails on any missing or short trajectory instead.

A parameter deck with no analysis
   A stand-in for the clip detector's block bench that only echoed its levels stopped the convergence command,
   because ngspice exits with an error when a deck runs no analysis ("No simulations run!"). Every parameter
   deck must run at least an operating point (signoff sim convergence at tt on a copy with the stand-in).

End of a run in the logic bench
   Once the bench held runs of 152 edges beside runs of 76, each short run made its closing checks twice, at
   its last edge and at the next, because the edge counter and the check are both updated on the same rising
   edge. The closing checks now run once, on the first edge at which the count is reached.

Benches that drive nout from vhold
   With vhold behind R2 the DC sweep of the correction bench found a false solution at its first point at
   ff_hot, with vhold at -0.60 V and Cm at -0.75 V, and read a correction range of 0.45 mV (make blocks, schematic). The
   bench drives nout from an E source on vhold, which closes a loop through the junctions of the hold switches
   that the 2 MOhm of R2 can no longer hold. The block benches that drive nout from vhold, and the benches that
   include bias_reference.spice, now hold the bypass on, and the range is 24.7 mV at ff_hot again (correction,
   schematic).

Figures that the sign-off takes for another unit
   With vhold filtered, the difference of the two phase means fell to 0.002 uV at tt, and bias_start's start
   error to 0.024 mV, and signoff sim reported the rows as not measured, taking the figures for values in the
   wrong unit (function at tt, schematic blocks and the core extracted; bias_start, schematic). The benches print
   them in the units that their names give, and the configurations now say so with as_printed.

Noise analysis
   .meas does not work on .noise results in ngspice 45, and KLU returns no noise vectors, so the noise bench
   reads the spectrum vectors with the default solver.

Transient of the clock generator
   Trapezoidal integration rang at the clock edges with a 10 ns step. The block benches of az_clockgen use
   Gear integration and a 1 ns step.

Injection bench at ss_cold
   null_injection stopped with a time step too small on xnull.pgate at ss_cold, with reltol 1e-6 and trapezoidal
   integration. It now uses Gear integration at the same tolerances.

Ripple of the inputs
   S1 switched the null input between inp and inn, and its channel charge and overlap kicked both inputs at every
   phase edge. Each input now carries a half-size dummy on the complement of its own S1 gate. The ripple over the last
   clock period is 0.41 to 0.67 uV peak-to-peak input-referred and the two phase means are within 0.29 uV (function,
   CI sign-off run, schematic).

Start-up with preset
   With preset released at the rising edge at 50 us, vhold dipped 24.7 mV at the first phase A at tt (function),
   because vhold had not yet settled with the 345 pF of holds on it (about 15 us of time constant) and the dummies
   were preset to a level it then left. preset now lasts until the rising edge at 90 us and vhold has its own 10 uA
   stack. The dip is 0.08 to 0.13 mV and the channel is within 10 uV of its final error from cycle 3 on (function).

Model
-----

Decay of the main loop
   The phase_b deck first took the per-phase decay from the channel's error and gave 0.65 at tt, against 0.57
   per cycle in the last cycles of the convergence run (schematic). out follows Cm through the channel's own
   settling, about 2.4 us, so the error at the end of phase B lags the hold node. The deck now takes the decay
   of V(cm) - V(cmr) towards the level that an operating point with the stepped injection gives, 0.564 at tt,
   and the main path catches up during the next phase A.

Clipped start of the convergence run
   With the clip levels in the model, the 10 mV injected at power-up clips out at the estimated 1.758 V, so
   the model's first cycle reads 7.96 mV instead of 8.73 mV, against 8.51 mV for the transistors, and its
   largest per-cycle difference rises from 480 to 544 uV at tt. Cm moves 0.35 mV less in the first phase B,
   where it ramps at the clipped rate until out leaves the rail. The residuals after 50 cycles (14.03 uV for the
   transistors, 13.18 uV for the model) and the agreement of 0.86 uV are unchanged (signoff sim convergence at
   tt, before the change and on a copy with a stand-in clip deck that prints the estimated levels). The
   figures of the clip detector's own bench will move the first cycle again.

Hold capacitance through a closed switch
   Probed at nout with S2 closed, Cn read 53.4 pF at every frequency from 10 Hz to 10 kHz, against 67.3 pF at
   its own node (null_rate). The null amplifier's output current follows cn through the phase-A loop with a
   lag, which shows as a negative capacitance. The sharing deck keeps the null amplifier's inputs fixed, reads
   Cm through S3 with no loop closed, and reads Cn at its own node with S2 open.

Correction slope
   The correction bench sweeps the whole hold span in about 50 s, so the convergence command takes alpha_m
   from three points at +-1 mV (correction_slope, 5.093 at tt as the sweep gives). The auxiliary pair
   compresses away from zero: at the settled level of a 10 mV injection at tt the incremental ratio is 6.3.
   The model keeps the slope at zero, the ratio of section II of the reference paper, and its first cycles
   decay more slowly than the transistors' (largest per-cycle difference 453 uV at tt, in cycle 3, by the convergence command).

Sequencer in the whole amplifier
   The routed sequencer at transistor level counted wrong with ngspice's default trtol (doc/sequencer.rst), and
   with trtol=1 two runs of it alone took 5 min 37 s and 7 min 28 s, more than the 2 min budget of a whole
   50-cycle run. The function bench therefore runs the routed gate netlist (6_final.v with the kit's functional
   cell models) in Icarus through d_cosim, with 1 kOhm on each output, and the other whole-amplifier benches drive
   preset and en from sources with the same timing. In the function bench en rises at 110.004 us and ready at
   1110.0 us at tt (schematic), and the run takes 1 min 40 s against 63 s with sources. With clip routed into
   the sequencer and arm out of it through 1 kOhm, on a copy whose az_opamp had the ports clip and arm with clip
   held low through 100 kOhm in place of az_clip, en and arm rose at 110.004 us, ready at 1110.0 us, and the
   error was 0.084 uV (signoff sim function at tt on that copy, 1 min 11 s of CPU).

Time reversal in the sequencer's co-simulation
   One overload run of 18 (ff_hot, mismatch sample 2) printed "time reversal in Icarus Shim VPI" at the clk edges
   where preset falls and en rises: ngspice had passed a time point 2.49 ns after the edge to Icarus, rejected
   the analog step and went back 40 ps, and the shim reports any step back of more than one tick of Icarus's
   precision, 1 ps with the kit's cell models. The run's figures were sound, but the error voids it. The routed
   gates for d_cosim are now compiled against copies of the kit's cell models at 1 ns precision (make logic,
   build/logic/cosim), and the same sample then ran without the message, with en at 110.004 us and ready at
   1110.0 us as before (function and overload at ff_hot, core extracted).

Hold and resume
   With hold raised at 505 us, inside phase A, en falls at 550 us after a whole phase B, rises again at 650 us
   into phase A, and ready comes at 1210 us, five periods late, at ss_cold and at ff_hot. The channel error moves
   by 0.23 uV at most during the hold and is back within 0.001 uV of its earlier value after the resumed cycles,
   with no phase shorter than 9.88 us (hold_resume in make blocks, schematic, with the sequencer in d_cosim).

Simulator tolerance and CPU time
--------------------------------

Tolerance
   The offset bench was run at tt on two fixed-seed mismatch samples at reltol 1e-3, 1e-4 and 1e-5 (schematic,
   signoff sim, with the first null amplifier). Sample 1 gave 3.68, 4.49 and 3.73 uV, sample 2 gave 0.58, 1.64
   and 1.38 uV. Tightening 1e-4 tenfold moves the offset by at most 0.75 uV, inside the 2 uV of the budget,
   while tightening 1e-3 tenfold moved it by up to 1.06 uV, too close to it. The configuration uses reltol
   1e-4, which costs about 10% more time than 1e-3.

CPU time
   The breakpoints through every phase edge took the first function run at tt to 2 min with the 20 ns print
   step, which also bounds the step in ngspice. With breakpoints 12.5 ns apart through 250 ns after each clk
   edge and a 100 ns print step the same run takes 63 s and gives the same error to 0.001 uV (function,
   schematic). With the drawn core extracted and its fingers joined, a 50-cycle offset run at ss_cold takes 84 s
   of CPU (signoff sim offset --samples 2, two runs), against the 2 min of the budget. The longest run, the
   function bench with the routed sequencer in d_cosim, took 2 min 3 s of wall time and 2 min 0 s of CPU at
   ss_cold and 1 min 59 s and 1 min 56 s at ff_hot (signoff sim function, one run a corner, on an otherwise idle
   machine), at the limit of the budget. The last whole .ci/run, with the flow, both configurations, their four
   planted faults and the own tests, took 12 min 33 s of wall time and 49 CPU-min on 8 cores in a fresh clone
   with an empty HOME, against 30 min and 200 CPU-min (13 min 45 s and 55 CPU-min in the run before it, on a
   busier machine). The run with the drawn core had taken 13 min 6 s and
   52 CPU-min, before the raw offset and the two decay rows.

   The last clean-clone .ci/run, after the repairs of the systematic offset and the margins and with the rows of
   the nominal offset, the follower's budget, the noise budget, the overload and the core's couplings, took
   11 min 15 s of wall time and 42 CPU-min with an empty HOME (CPU times of /usr/bin/time), while make plots and
   make ratio ran beside it. A second clean-clone run on an idle machine, after only the records of the phase-B
   decay and the documents had changed, gave the same figures in 9 min 29 s and 34 CPU-min. The overload bench
   took 56 s of CPU at ss_cold (signoff sim overload, one run).

   The clean-clone .ci/run with the filtered vhold, on an otherwise idle machine with an empty HOME, took
   33 min 42 s of wall time and 151 CPU-min (/usr/bin/time), over the 30 min that CI aims at and under the
   200 CPU-min of the budget. The amplifier's rows took 1123 s and its five planted faults 657 s of it.

Block benches and crossings
---------------------------

make blocks runs the block benches of blocks/blocks.toml at tt, ss_cold and ff_hot on the schematics. In the run
on the repaired design (S2 as small as S3, the redrawn core, the second null amplifier and the reworked output
stage) all 77 rows were met, null_decay_4 among them (0.587 at ss_cold). The tightest figures were the auxiliary
headroom of the main core at ss_cold (3.9 mV above its 100 mV line), the least margin of the null amplifier's
devices over the hold span (2.8 mV above the line at tt), alpha_m at ss_cold (5.48, window 4.5 to 5.5), alpha_n
at ff_hot (7.21, window 7 to 10), gm,null at ss_cold (45.4 uS, at most 46), the main-loop rate at ff_hot (81.3
krad/s, at most 84), alpha_n Cn at ff_hot (430 pF, line 420) and the null correction range at ss_cold (+-5.06 mV,
line 5). The main path's raw offset over 10 samples at each corner lay within -0.60 to 0.70 mV, and the null
amplifier's 3-sigma offset was at most 1.43 mV. The null amplifier draws 57 to 58 uA and the output stage 240 to
255 uA. The hold and resume run met every row at ss_cold and ff_hot.

make crossings runs the short whole-amplifier benches at five crossings of the ranges: ss, 1.7 V, -40 C with res
and cap low, ff, 1.7 V, 85 C with res and cap low, ff, 1.9 V, -40 C with res and cap low (added with the follower
in phase B), and ff, 1.9 V, 85 C and ss, 1.7 V, 85 C with res and cap high.
They simulate az_core drawn and extracted, as the sign-off does. It then runs the shortest block bench of every
leaf cell at the same crossings on the schematics (margins for az_bias, az_core, az_output and az_null, clock for
az_clockgen, null_switch for az_switches and gain for az_gain), because those benches probe devices by their
schematic names. In the run on the repaired design, at the first four crossings, every row was met. The follower gave 5.89 to 8.86 MHz and
69.4 to 87.1 deg, the least margin at ss, 1.7 V, -40 C with res and cap low (55.7 deg before the rework of the
output stage). The open-loop gain was 111.7 to 119.9 dB, the null loop 89.5 deg or more, the noise estimate 35.0
to 47.5 nV/rtHz with K of 1.54 to 1.63 (highest at ff, 1.7 V, 85 C), and the function bench 0.01 to 0.10 uV
with 50 pulses of each phase, none shorter than 9.86 us, a ripple of 0.51 uV at most, a vhold dip of 1.15 mV at
most and the final error reached by cycle 5. Every device kept its margin (core 24.4 mV, null amplifier 10.5 mV
above the line at the least), the dead time was 74 to 135 ns, S1 had 5.6 kOhm at most, Ron C was 0.54 us at most
for S2 (W=0.5), and the feedback network's noise was 4.8 nV/rtHz at most.

After the filtered vhold, make blocks met all 118 rows at the three corners on the schematics once the benches that drive nout
from vhold kept the bypass on (correction_range read 0.45 mV at ff_hot before, see Benches that drive nout from
vhold). On the design with the smaller primary and null pairs make blocks again met all 118 rows (see Follower
with the bridge source): az_bias draws 49.8 uA at tt (supply) against 60 uA, the correction range is 17.9 mV at
ss_cold and 24.8 mV at ff_hot, and the block rows of az_bias keep their margins. make crossings, which now adds
ff, 1.9 V, -40 C with res and cap low as a fifth crossing, met every row on that design, with the core extracted
in the amplifier's benches and the block benches on the schematics: the follower with the 5 kOhm bridge source
5.64 to 8.85 MHz and 65.4 to 81.9 deg over hold, phase A and phase B, the least bandwidth in phase B at ss, 1.7 V,
85 C with res and cap high and the least margin in hold and phase A at ss, 1.7 V, -40 C with res and cap low, the
open-loop gain 111.4 to 119.6 dB, the null loop 89.5 deg or more, the noise estimate 36.8 to 49.4 nV/rtHz with
sampled terms of 28.4 to 40.0 nV/rtHz, the function bench 0.02 to 0.12 uV with a vhold dip of 0.18 mV at most, a
ripple of 1.09 uV at most and every channel settled from cycle 1, the overload benches 2 to 6 periods at the
upper rail and 5 to 8 at the lower, and every device margin. The new crossing is the tightest for the devices:
the core keeps 4.1 mV and the null amplifier 7.6 mV above the line there, against 24.0 and 10.2 mV at the least
over the other four. make overload (core extracted) recovered from forty clipped periods in 4, 6 and 5 periods at
tt, ss_cold and ff_hot with no frozen phase at full scale.

Model runs
----------

The convergence command of the signoff run of signoff/az_opamp.toml on the design with the smaller primary and
null pairs (az_core drawn and extracted, the other blocks schematic, with az_clip, the freeze, Gear integration
and the filtered vhold) gave these figures. Residuals are the mean error of cycle 50 after 10 mV injected. dV_cm
is taken with the null amplifier driving nout (Injection on Cm). Against the run before the smaller pairs,
alpha_m moved by 0.03 at most, alpha_n by 0.05, decay_b by 0.007 and the agreement by 0.22 uV at most.

========================= ========= ========= =========
Figure                    tt        ss_cold   ff_hot
========================= ========= ========= =========
residual, transistors     14.88 uV  14.23 uV  14.74 uV
residual, model           13.26 uV  13.32 uV  12.86 uV
agreement                 1.63 uV   0.91 uV   1.88 uV
largest per-cycle gap     533 uV    921 uV    617 uV
alpha_m                   5.161     5.455     4.566
alpha_n                   8.320     9.208     7.162
null gain at vhold        81.6 dB   83.6 dB   79.4 dB
null gain at vhold-100 mV 81.5 dB   82.4 dB   79.9 dB
dV_cm                     -0.70 uV  -0.38 uV  -1.14 uV
dV_cn                     -1.02 uV  -0.59 uV  -1.61 uV
share_m                   3.79e-4   3.54e-4   4.13e-4
share_n                   6.02e-4   5.59e-4   6.60e-4
decay_a                   0.497     0.515     0.448
decay_b                   0.542     0.602     0.476
========================= ========= ========= =========

The same command on the first drawn core gave an agreement of 3.09 to 3.78 uV, with dV_cm read as -0.02 uV from
an ideal source at nout.

The largest per-cycle gap falls in the first cycles, where the model's
linear correction decays more slowly than the transistors' (see Correction slope above).

make tolerance runs the offset bench with no mismatch sample at reltol 1e-4 (signoff/az_opamp.toml) and 1e-5
(tolerance/tolerance.toml) at every corner, core extracted, and compares the two per-cycle trajectories. On the
design with the smaller primary and null pairs the offset was +0.094, +0.116 and -0.068 uV at tt, ss_cold and
ff_hot at 1e-4 and +0.089, +0.107 and -0.069 uV at 1e-5. The final offsets differ by 0.0052, 0.0095 and 0.0012
uV, under the 0.1 uV that the row offset_nominal needs, and the largest per-cycle difference was 0.010 uV
(ss_cold, cycle 15). On the repaired design before it (S2 as small as S3, the redrawn core, the second null
amplifier and the reworked output stage, with trapezoidal integration) the final offsets had differed by 0.0050
uV at most. The cycle means are written with six
significant digits. The earlier check on the convergence trajectory at ff_hot, on the first drawn core, had given
0.03 uV in cycle 2 and 0.006 uV on the residual after 50 cycles.

The planted fault main_aux_tail draws M14 of az_core at W=2.9, nf=1 in the schematic and in the layout script
alike, since the core is simulated extracted. At tt it moves alpha_m from 5.18 to 19.2 and the model's residual
from 14.0 to 33.9 uV, while the transistors, whose correction range no longer covers the 10 mV, leave 5084 uV
(signoff sim convergence on a patched copy of the first drawn core, core extracted), so agreement reads 5051 uV
and model_agreement fails. The last clean-clone .ci/run caught it with the other two faults of the amplifier.

Mismatch
--------

make mismatch runs the offset bench on 30 fixed-seed mismatch samples at each corner (signoff sim of
signoff/az_opamp.toml with --samples 30, core extracted, 90 runs). Each run also gives the raw offset of its sample
over 80 to 90 us, before nulling, while preset holds both auxiliary pairs balanced and the loops are open. Its
first five samples are those of the sign-off run. On the design with the smaller primary and null pairs (Gear
integration) it took 48 min of wall time on four cores, beside other runs, and gave:

=============  ==============  ==============  ==============  ==============  ==============  ==============
Corner         nulled mean     nulled sigma    nulled worst    raw mean        raw sigma       raw worst
=============  ==============  ==============  ==============  ==============  ==============  ==============
tt             0.23 uV         1.15 uV         -2.28 uV        80 uV           391 uV          860 uV
ss_cold        0.22 uV         0.99 uV         -1.95 uV        78 uV           381 uV          836 uV
ff_hot         0.07 uV         1.24 uV         -2.63 uV        81 uV           409 uV          902 uV
=============  ==============  ==============  ==============  ==============  ==============  ==============

The mean lies within 1 uV of zero and the worst sample under 3 uV at every corner, as the budget asks. The first
drawn design had given a mean of 3.6 to 4.3 uV, a sigma of 0.88 to 0.99 uV and a worst sample of 5.96 to
6.48 uV, every sample of the same sign (make mismatch of that design, 41 min on four cores), from the charge
carried by nout and the coupling of p2 into nout. The repaired design before the smaller pairs (trapezoidal
integration) had given a mean of 0.00 to 0.14 uV, a sigma of 0.54 to 0.65 uV and a worst sample of 1.60 uV, from
a raw sigma of 321 to 345 uV. Nulling now takes the spread from about 390 uV to about 1.1 uV sigma, and every
sample meets the 20 uV of the stretch row with room to spare.

Optimum ratios
--------------

make ratio gives the terms of the optimum-ratio analysis of section II of the reference paper, with the
parameters of the model's parameter decks (core extracted, the other blocks schematic), the raw offsets as three
sigma of ten fixed-seed samples of the block benches main_offset and null_offset, and A_n at vhold. The run on
the design with the smaller primary and null pairs, where dVcm is taken with the null amplifier driving nout,
gave:

============================ ======== ======== ========
Term                         tt       ss_cold  ff_hot
============================ ======== ======== ========
alpha_m                      5.161    5.455    4.566
alpha_n                      8.320    9.208    7.162
chosen alpha_m/alpha_n       0.620    0.592    0.638
A_n at vhold                 81.6 dB  83.6 dB  79.4 dB
dVcm                         -0.70 uV -0.38 uV -1.14 uV
dVcn                         -1.02 uV -0.59 uV -1.61 uV
Vos,m (3 sigma)              1.250 mV 1.216 mV 1.306 mV
Vos,n (3 sigma)              0.957 mV 0.912 mV 1.023 mV
(a Vos,m + Vos,n)/A'_n       1.198 uV 0.992 uV 1.432 uV
dVcn/alpha_n                 0.122 uV 0.065 uV 0.224 uV
dVcm/(a alpha_n)             0.136 uV 0.070 uV 0.250 uV
sum, chosen ratios           1.456 uV 1.127 uV 1.906 uV
optimum alpha_m/alpha_n      0.727    0.695    0.746
optimum alpha_n              3.58     3.14     3.82
optimum alpha_m              2.60     2.18     2.85
sum at the optimum           1.109 uV 0.729 uV 1.643 uV
============================ ======== ======== ========

The first term, the raw offsets over the null gain, dominates at every corner. The predicted residual is a
three-sigma figure, so it compares with three times the sigma of make mismatch on the same design: 3.44, 2.97
and 3.72 uV against 1.46, 1.13 and 1.91 uV predicted (1.83, 1.63 and 1.94 uV against 1.52, 1.16 and 1.99 uV on
the design before the smaller pairs). The formula takes the injection steps and the null gain at their nominal
values and leaves out their spread under mismatch, which was not measured, so it now misses half of the
measured spread. The chosen ratios stay.
An alpha_n near 3.5 would raise the sampled noise of phase A, which scales as K/(alpha_n Cn), by a factor of about
1.5 in amplitude and take the estimate past 51 nV/rtHz at ff_hot, and an alpha_m near 2.5 would need an
auxiliary pair about twice as strong, against an auxiliary headroom of 4.9 mV at ss_cold. The optimum gains
0.4 uV at most. The earlier run on the first drawn design, with dVcm from an ideal source at nout, had put the
optimum at alpha_m near 0.5 and alpha_n near 5.7.
