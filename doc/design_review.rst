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
       ``top`` and ``top_lsb`` decisions; cal logic bench and ``model_trim``
       *to come*.
   * - DR-2
     - high
     - A two-order compare with 2 mV comparator offset ties on the hardest
       step, so 21 to 36 % of parts stop early.
     - Auto-zeroed preamp ahead of the StrongARM; detector with gain and no
       flat region; the hardest step at least 4 sigma of the offsets.
     - ``comp_offset`` bench; ``detect`` bench (step per 10 % of amplitude);
       ``function_lsb``; ``model_trim`` *to come*.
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
     - ``gm`` bench prints the nominal carry step; the mismatch DNL run and
       ``model_trim`` *to come*.
   * - DR-5
     - high
     - At ss_cold standard devices leave no headroom for the Gm header and
       footer, and the TIA tail is cut off.
     - lvt devices in the Gm segments and the TIA input pair; every bench
       prints the Vds - Vdsat margins of its current sources.
     - ``margin_*`` figures of the block benches at every corner;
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
     - CPU table in ``doc/datasheet.rst`` from the CI run.
   * - DR-9
     - medium
     - The benches add up to 250 to 480 CPU minutes with faults and layout.
     - ``model_trim`` at about 15 s a sample; the model's fault as a short
       command; about 240 CPU minutes in all.
     - CI wall time printed by ``.ci/run``; ``model_trim`` *to come*.
   * - DR-10
     - medium
     - 100 kohm gate-bias resistors and 1 mS a side give 19 to 25 dB DSB noise
       figure.
     - gm of 2 mS a side, gate bias of 1 Mohm or more, Cac of 2 pF or more.
     - ``noise`` (stretch) *to come*.
   * - DR-11
     - medium
     - Trimming the fundamental moves the 5th-harmonic residual; at 1 degree
       of ring phase sigma the worst of 40 is about 23 dB. The LO needs
       2.0 mW.
     - Ring, buffer and line phase sigma of 0.7 degree or less; LO budget
       2.0 mW.
     - ``h5_rej`` and the phase sigma of ``model_trim`` *to come*; LO power in
       ``lo_range``.
   * - DR-12
     - medium
     - The lattice balun gives x1.8, not x2.6, at 804 MHz, leaving the
       detector 3 dB short at -25 dBm.
     - Start-up tone at -22 dBm at the port.
     - ``top`` and ``top_lsb`` print the pin amplitude (``pin_mv``).
