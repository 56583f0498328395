.. ----------------------------------------------------------------------------
.. design_review.rst    review findings on the plan and their cover
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Plan review
==============

The plan was reviewed before any circuit was drawn. Each finding below names
the case that fails, how the plan was changed, and the test or run that covers
it now. A row marked *to come* has its cover in a part that is not built yet and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Hold caps used alternately compare a trial with the rejected reading
       before it, so codes ratchet away from the null (about 22 dB worst of
       40 draws).
     - The best reading stays held; each new reading goes to the other cap;
       a trial that is not better returns to the best code.
     - ``logic/seq.sv`` (new reading on the cap that does not hold the best);
       ``top`` and ``top_lsb`` decisions; the ``logic`` bench's case of a
       rejected step followed by a path change (``logic/cal_tb.sv``, path 3
       compared with the best reading of path 2, not the rejected one);
       ``model_trim``: ``cal_top`` in Icarus searches the model's table of
       each of 40 draws a corner and ends within 1 LSB of the table's best
       code in every draw, at 41.2, 39.3 and 42.0 dB worst at tt, ss_cold
       and ff_hot (the clean-clone CI run of ce63aba).
   * - DR-2
     - high
     - A two-order compare with 2 mV comparator offset ties on the hardest
       step, so 21 to 36 % of parts stop early.
     - Auto-zeroed preamp ahead of the StrongARM; detector with gain and no
       flat region; the hardest step at least 4 sigma of the offsets.
     - ``comp_offset`` bench; ``detect`` bench (step per 10 % of amplitude);
       ``function_lsb``; ``model_trim`` runs ``comp_offset.sp`` on each draw
       and takes its offset into the draw's table (0.099, 0.089 and 0.28 mV
       sigma at tt, ss_cold and ff_hot, the clean-clone CI run of ce63aba); the hold caps' A/B
       difference is not drawn (``model_trim_detector`` in
       ``signoff/pending``).
   * - DR-3
     - high
     - A per-side starved inverter degenerates itself to about 11 uS at
       5 MHz, giving a conversion gain near -5 dB.
     - Header and footer shared by both sides of each segment; one weighted
       current a segment; slow common-mode loop.
     - ``gm`` bench: gm at 5 MHz at every corner and the loop's phase margin
       (own rows); ``cg``.
   * - DR-4
     - high
     - Area-scaled binary units make the mid-code carry step 1 +- 1.67 LSB,
       the wrong way in 27 % of trims.
     - Units sized for a gain sigma of 4 % or less; the model takes the gain
       of every code from the bench.
     - ``gm`` bench prints the nominal carry step and its spread over 40
       draws (``gm_carry``); ``model_codes`` holds the model's code table of
       paths 2 and 3 to 0.5 LSB at every code and corner (``model_dnl``,
       0.10, 0.21 and 0.05 LSB, the clean-clone CI run of ce63aba), and the planted
       ``short_segment.patch`` fails it; ``model_trim`` takes each draw's
       code gains from code 0 and each segment alone.
   * - DR-5
     - high
     - At ss_cold standard devices leave no headroom for the Gm header and
       footer, and the TIA tail is cut off.
     - lvt devices in the Gm segments and the TIA input pair; every bench
       prints the Vds - Vdsat margins of its current sources.
     - ``margin_*`` figures of the block benches and of the whole circuit's
       operating point in ``chain``, ``compress`` and ``top`` at every corner;
       ``compression`` at ss_cold; ``tia_stb``.
   * - DR-6
     - high
     - A symmetric ring can rest at its trip point or run in common mode,
       which a single-ended frequency measure reports as a good LO.
     - Start circuit on ``en``; latch strength between half and all of the
       main inverter; frequency only from differential crossings, too few
       fails; the ring in the start-up bench.
     - ``startup`` (ring differential amplitude and common-mode ratio);
       ``lo_range`` and LO tuning fail on too few crossings
       (``tests/test_measure.py``).
   * - DR-7
     - medium
     - An LO 0.1 MHz off moves the IF to 4.7 MHz, and a fixed 5 MHz bin over
       1.4 us reads 2.7 dB low.
     - Tones placed from the measured LO; IF read at its actual frequency
       over whole periods; the LO bisection must bracket 799 MHz.
     - ``tests/test_measure.py`` (a tone 0.3 MHz off its bin within 0.1 dB);
       ``tests/test_tune.py``; ``chain`` prints the IF it measured.
   * - DR-8
     - high
     - Two 2 us whole-chain runs a corner take about 21 CPU minutes and can
       pass a run's time limit.
     - Runs start from the operating point with 0.6 us of settling and one IF
       period measured; KLU; only measured nodes saved; explicit minutes.
     - Command benches print ``cpu_min`` and ``rate_ns_per_cpu_min``; the
       CPU table in ``doc/datasheet.md`` (7.1) gives 56 to 67 simulated ns
       per CPU minute, about 3.3 times slower than planned, and no run over
       its minutes; ``set xtrtol=7`` keeps ngspice's transient tolerance
       beside the XSPICE sequencer.
   * - DR-9
     - medium
     - The benches add up to 250 to 480 CPU minutes with faults and layout.
     - ``model_trim`` at about 15 s a sample; the model's fault as a short
       command; about 240 CPU minutes in all.
     - CI wall and CPU time printed by ``.ci/run``: 59 min for the first
       cut, 41 to 50 min and 264.9 to 324.3 CPU-min at 6f1adbe and 47ed983
       with other jobs on the machine, 36 min and 246.3 CPU-min at ce63aba
       alone, over the 30 min aim
       (``doc/datasheet.md``, 7.1); ``model_trim`` costs 0.5 to 0.9
       CPU-min a draw, not 15 s, and the model's three benches together
       about a third of CI's CPU.
   * - DR-10
     - medium
     - 100 kohm gate-bias resistors and 1 mS a side give 19 to 25 dB DSB noise
       figure.
     - gm of 2 mS a side, gate bias of 1 Mohm or more, Cac of 2 pF or more.
     - ``noise`` (stretch): 17.4 to 21.4 dB, which reads about 9 dB low
       (``nf_referral``); the model's estimate through the switching network,
       printed by ``model_cg``, is 28.3 dB at tt (the clean-clone CI run of ce63aba): the row is missed,
       and the Gm's own noise is most of it.
   * - DR-11
     - medium
     - Trimming the fundamental moves the 5th-harmonic residual; at 1 degree
       of ring phase sigma the worst of 40 is about 23 dB. The LO needs
       2.0 mW.
     - Ring, buffer and line phase sigma of 0.7 degree or less; LO budget
       2.0 mW.
     - ``h5_rej`` (stretch, ``model_trim``): 25.8, 26.3 and 22.9 dB worst of
       40 at tt, ss_cold and ff_hot, missed at ff_hot in one draw whose
       drives sit 3.3 and -4.0 deg off their spacings; the draws' spacing
       sigma is 1.0 to 1.5 deg at the quads (the clean-clone CI run of ce63aba), not the 0.7 deg
       asked. LO power in ``lo_range``.
   * - DR-12
     - medium
     - The lattice balun gives x1.8, not x2.6, at 804 MHz, leaving the
       detector 3 dB short at -25 dBm.
     - Start-up tone at -22 dBm at the port.
     - ``top`` and ``top_lsb`` print the pin amplitude (``pin_mv``).

2. Second review of the plan
============================

Four further cases were found by reading the plan and the specification. Each
was followed to a run or a rule; the table gives the state of each.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P2-1
     - high
     - With the null at (16,16), the sequence (20,16), (16,16), (16,20),
       (16,12) leaves every comparison with the new reading on cap A and the
       larger one, so a comparator stuck at one output scores 3 of 3.
     - Sequences (24,16), (20,16), (16,16), (16,20) and (18,16), (17,16),
       (16,16), (16,17): the right decisions are better, better, worse and
       the comparator's output takes both values.
     - ``benches/top.py`` sequences; ``tests/test_decisions.py`` (stuck
       decisions score less than 3); ``top`` at tt gave q both ways.
   * - P2-2
     - high
     - A trim step moves the TIA's DC output by about 20 mV, which a slow
       AC coupling leaves in the integration window, where the rectifier
       reads it as signal.
     - Rectifier coupling corner near 2 MHz, chosen with the 100 ns settle;
       ``detect`` applies a 20 mV step before a 7 mV reading.
     - ``detect_dc_step`` row: met at tt (0.32 mV), missed at ss_cold
       (4.75 mV) and ff_hot (2.37 mV), listed in ``signoff/pending``;
       ``model_trim`` takes each code's DC at the TIA output from the draw's
       own run (up to 45 mV between neighbouring codes) and the share a
       reading keeps from ``detect``'s figures at the corner, with either
       sign (``doc/notes/model-trim-detector.md``).
   * - P2-3
     - high
     - Calibration that starts at reset release runs before the bias, TIA
       and ring have settled, finds no better trial and stops at (16,16).
     - The cal logic takes a start input from the user and waits at least
       10 us after enable; an early start is a case of its logic bench.
     - ``logic/cal.sv`` holds its search until 400 clock cycles (10 us) after
       reset release and keeps a start that comes early; the ``logic``
       bench's early, late and missing starts (``logic/cal_tb.sv``), with
       no reading or code moving within the wait.
   * - P2-4
     - high
     - Gain and rejection are measured on the schematic core, whose three
       equal paths cancel whatever the layout does; 20 fF more on one LO line
       would take rejection to about 30 dB unseen.
     - ``chain`` takes the core from ``$SIGNOFF_NETLIST``, which is the
       extracted core once the core has its layout key.
     - ``chain``, ``top`` and every whole-circuit bench simulate the drawn
       cell ``mixgm`` from its extraction; ``fund_rej`` holds at 60.4 dB or
       more on it (``doc/datasheet.md``, section 5).

3. Review of the first cut
==========================

The changes made while the first cut was built (switch size, the comparator's
bias pin, the core's precharge and common-mode loop, the TIA, rectifier and
comparator as built, the sequencer, the function sequences, the LO reference and
the benches' run lengths) were reviewed by a reader who had no part in them,
with short simulations of single blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-1
     - high
     - The sequencer took the higher held reading as the worse one, but the
       rectifier's held level falls as the amplitude rises; ``top`` at tt
       gave 1 right decision of 3.
     - Polarity corrected in ``logic/seq.sv``.
     - ``top`` at tt: 3 of 3 (``doc/notes/seq-decision-polarity.md``).
   * - R-2
     - high
     - At ss_cold, supply ramps of 7 to 10 us left the core's precharge open
       (standard pfet in its power-up inverter) and the core took 11 to
       13 us to settle.
     - lvt pfet in the power-up inverter.
     - ``core_startup`` row over 1 to 20 us ramps at every corner (worst
       8.3 us at 15 us, ss_cold).
   * - R-3
     - high
     - The Gm outputs are 1.2 to 2 kohm a side, not a current source; the
       TIA loses 4 dB at 5 MHz, which its bench with a 1 pF source hid.
     - ``tia_stb`` drives the TIA from the core; the design fix is CR-2
       below.
     - ``tia_gain`` row, missed and listed in ``signoff/pending``; ``cg``
       still met at every corner.
   * - R-4
     - high
     - Ring phase sigma of 2 to 4 degrees: an ideal search over the trim
       range leaves 6 to 15 % of parts under 30 dB (worst of 40 draws 20 to
       25 dB).
     - Taken up as CR-1 below, with the spread measured as the quads see
       it.
     - ``trim`` row (``model_trim``, each draw's own phases at the quads,
       1.0 to 1.5 deg spacing sigma): 39.3 dB or more in the worst of 40 at
       every corner (the clean-clone CI run of ce63aba).
   * - R-5
     - medium
     - The start-up bench with the ring running through both ramps did not
       end within its 40 minutes.
     - The ring runs in the fast-ramp run only (en following the supply);
       the block currents are taken with the ring held off.
     - ``startup`` at every corner in CI.
   * - R-6
     - low
     - With the null at (16,16), ``top_lsb`` compares readings that differ by
       2:1 or more, far easier than the 11 % change of the hardest step at
       the 30 dB point.
     - None in ``top_lsb``, whose locked row asks for 1-LSB steps around the
       optimum; the hard case is held by the detector's own row.
     - ``detect_step`` (a 10 % change at 7 mV reads 1.5 mV or more).

4. Review of the first cut's corners and margins
================================================

The first cut's netlists, benches, waveforms, pending list and notes were
read, and its benches run again at corners and cases that the project does not
name. Each finding below names its case, the fix made and the run that covers
it; figures are from the schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CR-1
     - medium
     - The crossings of the buffered LO outputs read 3.7 to 5.4 deg sigma on
       the phase spacings. Measured as the quads see it (the fundamental of
       each quad's differential gate drive), the first cut's ring gave 1.91,
       1.96 and 2.54 deg sigma at tt, ss_cold and ff_hot over 40 draws,
       missing 2.0 deg at ff_hot: header current mismatch and sub-2 um nfets.
     - The ring is twice as wide, its headers and footers are 2 um long at
       half the W/L, with 1:2 mirrors (``doc/notes/lo-phase-mismatch.md``);
       the LO takes 2.66 mW at 799 MHz at tt, within the 2.8 mW it may take.
     - ``lo_phase`` (own row, 40 draws at every corner): 0.85, 0.94 and
       0.96 deg in the clean-clone CI run of c8d8f3b; ``lo_range`` met at both temperatures of every corner;
       ``startup``.
   * - CR-2
     - high
     - Conversion gain was 21.0 dB at ff_hot and about 20.3 dB at ss,
       1.62 V, 85 C: the Gm's 1.2 to 2 kohm outputs give the TIA a noise
       gain near 13 and 4.1 to 4.4 dB of loss at 5 MHz, and the extracted
       core would take ``cg`` below 20 dB at ff_hot.
     - The TIA's input pair runs at 40 uA a side, Cc 0.52 pF (was 0.98; 0.66
       until ``make crossings`` found 2.60 dB of loss at ff_rc_high,
       ``doc/notes/tia-gain-rc-high.md``),
       C_F 0.3 pF (was 0.62), loads and CMFB scaled to match, with 0.2 pF
       sense caps and a W 60 CMFB pair degenerated by 9 kohm
       (``doc/notes/tia-cmfb-sense-lag.md``). The Gm is unchanged; the TIA
       takes 0.44 mW at tt.
     - ``tia_gain`` from ``tia_stb`` on the extracted core: 0.86, 0.96 and
       1.00 dB at tt, ss_cold and ff_hot in the clean-clone CI run of
       c8d8f3b, 0.42 to 2.08 dB at the four crossings; ``cg`` from
       ``chain`` on the extracted core: 25.2, 26.5 and 23.3 dB there, 21.1
       to 25.8 dB at the crossings (``doc/datasheet.md``, 7.2);
       ``compression`` 0.070 dB.
   * - CR-3
     - high
     - The comparator's offset after auto-zero is 1.36 mV sigma over 20
       draws at tt, while a 10 % change at 7 mV moves a held reading by only
       2.3 mV, so about one such decision in twenty is wrong.
     - The comparator was reworked (``circuits/comp.spice``) and
       ``comp_offset`` runs 40 draws.
     - ``comp_offset``: 0.097 mV sigma over 40 draws at tt in the
       clean-clone run of cbf2d21; ``detect_decisions`` 6 of 6 at every
       corner.
   * - CR-4
     - medium
     - A 20 mV DC step from a trim change moves a 7 mV reading by 4.75 mV at
       ss_cold and 2.37 mV at ff_hot (limit 1.5); a held reading droops
       0.30005 mV over 4 us at ff_hot (limit 0.3).
     - Droop closed: 0.080, 0.053 and 0.191 mV at tt, ss_cold and ff_hot
       in the clean-clone runs of cbf2d21 and b121d14. The DC step is not
       closed after three recorded attempts (``doc/notes/rect-dc-step.md``):
       the figures are 1.87, 1.95 and 3.01 mV in the clean-clone CI run of
       c8d8f3b (1.89, 1.24 and 3.18 mV with the TIA's earlier Cc), and
       1.48 to 4.05 mV at the crossings; a higher coupling corner did not
       lower the error, and the row stands in ``signoff/pending``.
     - ``detect_dc_step`` and ``detect_droop`` at every corner.
   * - CR-5
     - medium
     - CI took 373 CPU-min in a clean-clone run of the first cut, before
       the extraction, which costs about 1.6 times the schematic's CPU.
     - Tone runs and ``top``'s first reading settle 0.15 us after the tone
       (``chain`` 25.6 to 19.0 CPU-min at tt), LO tuning within 0.3 MHz,
       the ring alone in ``startup`` (22 to 7 CPU-min a corner),
       ``lo_range`` on the band's codes only (59 to 6.4 CPU-min), steps of
       up to 1 ns in ``comp_offset`` (44 s a draw instead of 97 s). The
       clean-clone CI run of b121d14 took 361.0 CPU-min and 56 min wall,
       and that of c8d8f3b, with ``lo_phase`` drawn at every corner and
       ``make crossings`` sharing the machine, 387.3 CPU-min and 73 min.
       Then ``top`` and ``top_lsb`` at 30 ps in their tuning, placing run
       and readings, the largest step setting every step of the tone runs,
       ``top``'s trims behind 100 ohm instead of kit buffer cells, the LO's
       unit legs as one instance each and seven decisions in
       ``comp_offset``: the run of 6e0cc26 took 326.3 CPU-min and 53 min
       while other jobs loaded the machine, that of 6f1adbe, with the same
       analog benches and the trim logic's, 264.9 CPU-min and 41 min, and
       that of 47ed983 324.3 CPU-min and 50 min, each while other jobs
       shared the machine; that of ce63aba, alone on an idle machine and
       with the model's benches added, 246.3 CPU-min and 36 min.
     - CPU time printed by ``.ci/run``;
       ``doc/datasheet.md`` (7.1).
   * - CR-6
     - low
     - Tones are placed from an LO measured 60 to 100 ns after enable, but
       the LO keeps drifting, so the wanted tone's IF lands at 5.07 to
       5.39 MHz on the schematic (5.06 to 6.76 MHz on the extracted core),
       not at 5 MHz.
     - Each tone run prints the IF that it measured beside ``cg``;
       ``model_cg`` evaluates the model at the LO and IF that its own tone
       run measured, with its network taken at those sidebands.
     - ``model_cg``: 0.04, 0.02 and 0.04 dB from the chain at IFs of 5.66,
       5.06 and 6.76 MHz at tt, ss_cold and ff_hot (the clean-clone CI run of ce63aba).

5. Review of the drawn core
===========================

The drawn core, the Gm's new unit, the benches moved onto its extraction and
their CPU cuts were reviewed by a reader who had no part in them, with short
runs of the gm, lines and noise benches (schematic and extracted) at the
corners and crossings; no whole-circuit run was part of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR-1
     - high
     - The whole-circuit benches on the extraction cost about 1.6 times the
       schematic's (chain 25, top 41 CPU-min a corner at tt), so CI needs
       about 400 to 460 CPU-min against 300.
     - Every row that needs a whole-circuit run is kept at its corners. The
       cuts made and the settings tried and dropped (device bypass, looser
       tolerances, a 40 ps step, 30 ps in ``chain``, each of which moved the
       simulated LO between runs) are in
       ``doc/notes/ci-extraction-cost.md``; CI took 361.0 CPU-min at
       b121d14, 326.3 at 6e0cc26, 264.9 at 6f1adbe and 324.3 at 47ed983
       (``doc/datasheet.md``, 7.1), each with other jobs on the machine;
       246.3 CPU-min at ce63aba alone on an idle machine, with the model's
       benches.
     - CI time printed by ``.ci/run`` (``doc/datasheet.md``, 7.1).
   * - LR-2
     - medium
     - The noise estimate took the source's noise at the pins, not at its
       EMF (pin divider 0.504), and read 13.1 dB where a consistent estimate
       is 19 to 21.5 dB.
     - The divider is measured in the bench and taken in; the bench says
       that the ideal-LO factor 2/pi is about 2.6 dB above the chain's
       measured conversion, so the estimate reads low by up to that much.
     - ``noise`` (stretch ``nf``): 19.5 dB at tt, missed, printed.
   * - LR-3
     - medium
     - The nominal carry step 16 to 15 rose from 1.00 to 1.11 LSB at tt and
       from 1.07 to 1.22 at ss_cold (1.215 at ss_rc_low), 0.035 LSB from the
       new row's limit; narrow inverter fingers of the small segments.
     - Not fixed in this cut: the figure is met everywhere it was run; the
       comment in ``gm_trim.spice`` now gives the range instead of a claim
       of binary weights.
     - ``gm_carry_nominal`` (0.75 to 1.25 LSB) at every corner.
   * - LR-4
     - medium
     - The LO fixture still carried 30 fF a line, where the drawn cell's
       lines and the wire from the ring come to about 45 fF.
     - ``lo_load`` carries 45 fF a line.
     - LO tuning in every command bench; ``startup``.
   * - LR-5
     - medium
     - The drawn cell's header and footer margins are no longer printed,
       since its extraction renumbers devices; on the schematic at ss_cold
       they are 0.159 V (header) and 0.216 V (footer).
     - Not fixed: the margins are read on the schematic
       (``signoff sim --schematic``); the figures above are from that run.
     - Listed here; the current sources outside the cell still print.
   * - LR-6
     - low
     - The 2-unit and 1-unit segments are single slices, so the paths'
       unit-weighted centroids differ by up to 0.07 um (paths 1 and 3).
     - Accepted: 3 of 115 units, 0.07 um against a cell of 225 um.
     - ``lines`` (LO lines within 0.49 fF at tt).
   * - LR-7
     - low
     - The common-mode trim device has 0.120 V of drain room at ff_hot and
       0.081 V at the ff_rc_high crossing.
     - None needed: positive at every corner and crossing run.
     - ``margin_core_foot_trim`` of ``chain``; crossings table.

6. Review of the start-up search on transistors
===============================================

The whole start-up search was run on transistors: ``cal_top`` in d_cosim
driving the trim pins and the detector through 100 ohm, under the start-up
tone at -22 dBm, on the drawn cell's extraction, one mismatch draw a run, two
draws at tt and two at ss_cold. Far from the null the search walked the right
way; near it, where the IF residual is 2 to 5 mV, its decisions stopped
following the residual (one draw stayed at the mid code with a 2.2 times
smaller residual one step away, another ended 1 LSB from the best code). The
findings below come from those runs' waveforms.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - TR-2
     - high
     - The reading window was 8 clocks (200 ns), one IF period only at
       exactly 5.000 MHz, while the start-up tone's IF moves one for one
       with the LO's error (4.87 to 5.33 MHz in the search runs). Held
       readings of a steady 10 mV tone scattered by 3.0 mV peak to peak at
       5.3 MHz and 3.7 mV at 5.66 MHz, more than a 10 % step moves them.
     - The rectifier's int pin only arms a gate that opens at the first
       sign edge and closes one IF period later, at the next edge of the
       same polarity; the frame is 24 cycles with 14 of int
       (``doc/notes/rect-if-window.md``).
     - ``detect_if`` (67 decisions on 5 % steps at 7 and 30 mV, both
       orders, 8 start phases, 4.7 and 5.3 MHz): 67 of 67 at tt, ss_cold
       and ff_hot in the clean-clone CI run of 09302e5; ``detect``; ``top``
       and ``top_lsb`` on the new frame, every decision right in that run.
   * - TR-3
     - medium
     - The tone runs' IF landed at 5.66, 5.06 and 6.76 MHz at tt, ss_cold
       and ff_hot and at 9.35 MHz at the ff_rc_high crossing, against the
       5 MHz at which ``cg`` is specified. The placing run read the LO at
       60 to 100 ns, while the ring was still settling (1.57 MHz high at
       ff_hot), and the wanted tone's IF moves three times as far.
     - The placing run is the tone runs' deck without a tone and reads the
       LO at 140 to 180 ns; a tone run whose own LO puts its IF more than
       1 % from 5 MHz is placed again from it
       (``doc/notes/chain-if-placement.md``). ``model_cg`` and ``top``
       place their tones from the same settled reading.
     - ``chain_if`` (the wanted IF that ``chain`` measured, 4.9 to 5.1 MHz):
       5.02, 5.00 and 5.00 MHz at tt, ss_cold and ff_hot in the clean-clone
       CI run of 09302e5; ``chain`` at ff_rc_high, 5.03 MHz (one run before
       that CI run). ``top`` places its tone from the same LO reading but
       runs its LO elsewhere (IF 4.35 MHz at ff_hot), listed as ``top_if``
       in ``signoff/pending``.
   * - TR-8
     - high
     - A code change disturbed the reading after it: the TIA's differential
       DC moved by up to 6 to 9 mV for 1 LSB and 12 to 18 mV for the
       mid-code carry, and the IF amplitude took 200 to 300 ns to settle
       while the reading integrated from 100 ns on. The segments' source
       switches kick vbn by 4.8 mV, and the footers' missing current swings
       the TIA inputs' common mode by about 100 mV for a microsecond
       (``doc/notes/core-code-step.md``).
     - 20 pF on vbn and 10 pF on vbp; the settle is 6 cycles (150 ns) and
       the rectifier's coupling corner went from 2 to 4 MHz, so a 20 mV DC
       step moves a 7 mV reading by at most 0.81 mV. The DC step itself is
       not reduced: the worst carry step of 40 samples is 31 mV at tt,
       over the 20 mV that ``detect_dc_step`` covers
       (``code_dc_step`` in ``signoff/pending``).
     - ``code_step`` (40 samples at every corner): ``code_dc_step`` 31.4,
       34.3 and 27.1 mV and ``code_settle`` 0.052, 0.040 and 0.219 at tt,
       ss_cold and ff_hot (both in ``signoff/pending``); ``detect_dc_step``
       0.52, 0.80 and 0.06 mV, met (all in the clean-clone CI run of
       09302e5); ``make calibrate`` (``doc/datasheet.md``, 5.3).

7. Review of the reading window and the 24-cycle frame
======================================================

The rectifier's gate, the 24-cycle frame and the faster input coupling were
reviewed by a reader who had no part in them, with runs of the rectifier and
comparator alone on the schematic at tt, ss_cold and ff_hot (headroom up to
99 mV at the TIA output at 4.7 MHz, a sweep of the IF's sign edge across the
rise of int in steps of 10 to 20 ps, a tone below the limiter's reach), a
flip-flop test and the logic testbench. Mismatch, the extracted layout, a
supply ramp into the rectifier and whole-circuit runs were not part of it.
The bias-line decoupling of TR-8 came after the review and was not part of it.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - medium
     - A sign edge that the closing latch catches leaves a runt on the XOR
       as the flip-flops' clear lets go; q1 takes it, the next edge of the
       other polarity sets q2, and the gate is open for half a period. At
       ss_cold the held reading read 581.8 mV against 566.0 mV, with the edge
       0.27 ns before int_b fell (a window of under 20 ps; under 10 ps at
       ff_hot). At exactly 5.000 MHz a frame is three whole periods, so a
       part sitting in that window would misread every frame.
     - The flip-flops' clock is held low until about 1 ns after int rises
       (``rect_delay``, five long-channel inverters, and a NAND on the
       XOR). Over the same sweep at ss_cold and ff_hot (17 points each, 11
       ps apart, across the failing point) every reading held within 0.37
       and 0.27 mV of the others.
     - ``detect_if`` (its frames start at 8 phases at 4.7 and 5.3 MHz; two
       of its decisions at tt failed with the runt before the fix).
   * - RV-2
     - medium
     - ``rect_dff``'s clear leaves q high if the clock is high when the
       clear is released.
     - With RV-1's fix the clock is low whenever the clear is released; the
       comment in ``rect.spice`` says that the flip-flops need it.
     - RV-1's sweep.
   * - RV-3
     - high
     - ``detect_if`` expected the opposite decision in every case.
     - Expected decision inverted (q is high when A holds the smaller
       amplitude).
     - ``detect_if`` at tt: 65 of 67 right before RV-1's fix, both misses
       the runt.
   * - RV-4
     - medium
     - The first reading's compare kicks the held reading by 7.4 mV (ha from
       737.35 to 729.97 mV), because the other cap still sits at its
       power-up level; a 5 % step at 30 mV moves a reading by 4.8 mV.
     - ``seq`` gives no auto-zero and no compare in the first frame, whose
       decision is not used; ``detect_if`` starts with a reading that is not
       counted.
     - ``logic`` (testbench and reset test); ``top``, ``top_lsb``.
   * - RV-5
     - high
     - The 24-cycle frame makes ``top``, ``top_lsb`` and ``detect`` about
       1.5 times longer, and ``detect_if`` and ``code_step`` are new: about
       320 to 350 CPU-min against 300.
     - Not settled. ``code_step`` takes a 2 ns largest step (its figures
       move by under 0.5 %). The clean-clone CI run of 09302e5 took 404.6
       CPU-min with four ``make calibrate`` runs sharing the cores, and was
       not repeated alone (``ci_cpu`` in ``signoff/pending``).
     - CI time printed by ``.ci/run`` (``doc/datasheet.md``, 7.1).
   * - RV-6
     - low
     - q2 clears about 12 ps before q1 when int falls, a runt of 10 ps on
       the gate as hold rises.
     - None needed: the charge of a 10 ps runt on the commutator is far
       below a millivolt on the integrator.
     - Not measured on its own.

8. Review of the start-up search's readings
===========================================

The first row is the fault that the change below mends. The change (caps held
at the idle level in reset, the best code read again before every trial,
two-of-three votes) was then reviewed by a reader who had no part in it, with
the logic in Icarus, the OpenROAD flow and hand-run decks of the TIA,
rectifier and comparator in the new order at tt, ss_cold and ff_hot with
nominal devices. ``top``, ``top_lsb``, ``make calibrate``, mismatch and the
crossings were not part of it.

.. list-table::
   :header-rows: 1
   :widths: 6 6 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RD-1
     - high
     - B's first write moved the held reference 3.0 and 5.2 mV (tt, ff_hot);
       one noisy reference served a round. ``model_trim``: 25.6 dB.
     - Caps idle in reset, first reading on both; best re-read before every
       trial; two-of-three votes.
     - ``detect_start``; ``model_trim``; ``logic``.
   * - RS-1
     - medium
     - ``make calibrate`` cut a search after 49 frames, while the new search
       takes about 60 readings in the model and up to about 210; its time
       limit of 480 minutes covered about 110 readings.
     - The bound counts compares, each a reference and a trial reading, up
       to 120 (241 readings), and the limit is 900 minutes.
     - ``benches/calibrate.py`` (``stop_bound``); not run since.
   * - RS-2
     - medium
     - A comparator stuck high or low takes the search to (0, 0) after 1857
       readings, 19 to 22 dB worse than mid code on the testbench's draws;
       the search as it stood ended near mid code.
     - None taken: a rule that needs a yes from each cap rejects a better
       trial on one wrong vote, and that kind of rule left draws at mid code
       in the model (``doc/notes/search-first-decisions.md``). A stuck
       comparator is a failed part.
     - The ``logic`` bench's stuck cases (done raised, no wrapped code).
   * - RS-3
     - low
     - The first reading, written to both caps from the idle level, held
       0.49, 0.61 and 0.0 mV above later 7 mV readings at tt, ss_cold and
       ff_hot, cutting the first vote's margin on a better trial from 1.09 to
       0.64 mV at tt.
     - The first trial also follows a reference reading of its own (one
       reading more a search).
     - ``detect_start`` (``first_reading_offset_mv``, and its trials follow
       a single-cap reference); the ``logic`` bench's reading counts.
