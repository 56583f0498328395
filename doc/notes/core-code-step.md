# Trim code changes at the TIA output

Run on transistors near the null, the start-up search stopped following the
residual: after a code change the IF amplitude at the TIA output took 200 to
300 ns to settle while the reading integrated from 100 ns on, and the TIA's
differential DC moved by 6 to 9 mV for a 1-LSB change and by 12 to 18 mV for
the mid-code carry (16 to 15). `code_step` measures both: the core and TIA on
the schematic with the LO held static (path 2 straight, path 3 crossed, so the
two paths cancel to the mismatch residual as they do near the null), a 5 MHz
tone standing in for the converted one, and a 1-LSB change of path 2 followed
by the carry of path 3, 40 mismatch samples a corner.

## Cause

A waveform of the carry (code_step at tt, one sample, by hand) shows where the
slow part comes from. The segments' source switches kick the shared bias lines
through the header and footer gates: vbn fell by 4.8 mV and vbp rose by 1.2 mV
at the change, recovering over about 100 ns. For that time every footer sinks
less current, and the missing current charges the TIA inputs' common mode,
which rose by 106 mV, fell 43 mV below its old level 450 ns later, and was
back only after about a microsecond as the core's common-mode loop caught it.
The Gm's operating point moves with it, and near the null the two paths'
currents cancel to a few percent, so a change of a few hundredths of a percent
between them is a millivolt of residual.

The DC step has a different cause. Each segment's two halves split their
header and footer currents by their own mismatch, and a segment switched in or
out adds or removes that difference at the TIA input.

## Attempts

| attempt | `code_settle` (worst of 40, tt) | `code_dc_step` (worst of 40, tt) |
|---|---|---|
| landed segments and bias, 24-cycle frame | 0.150 (16 of 40 over 0.1) | 30.7 mV |
| 20 pF on vbn and 10 pF on vbp, in the core outside the drawn cell | 0.052 (0.040 at ss_cold, 0.219 at ff_hot with 15 of 40 over 0.1) | 31.4 mV (34.3 at ss_cold, 27.1 at ff_hot) |
| footer reference at four times the current (diode, source and trim device), two samples by hand | 0.13 | unchanged (3.9 and 6.6 mV in those samples) |

The decoupling was kept: it cuts the kick's peak, so the common-mode excursion
and the amplitude's error at the start of integration fall by about three at
tt and ss_cold. At ff_hot the error stays over 0.1 in 15 of 40 samples, and
`code_settle` stays in `signoff/pending`. It
costs phase margin in the Gm's common-mode loop (`gm_cm_pm` 58.8 deg at tt and
53.1 deg at ff_hot, from 74.7 and 69.1; at least 45) and leaves
`core_startup` at 4.2 us at tt (at most 10). The stronger footer reference
recovers vbn faster but does not lower the kick, and its error at 150 ns was
no better, so it was dropped.

The DC step was not reduced. With the 4 MHz coupling of the rectifier, a
20 mV step moves a 7 mV reading by 0.13 to 0.81 mV (`detect_dc_step`), so the
31 mV carry step of the worst sample moves it by about 1.3 mV at ss_cold,
under the 1.5 mV of that row, but above the 20 mV that `detect_dc_step`
checks. The fix at the cause, segments that keep their current and switch
their inputs between the signal and its DC level, needs the drawn cell's
segments redrawn; switching a segment's gates onto the AC-coupled gate node
would also share charge with it at the tone's instantaneous level, which the
1.3 Mohm gate bias takes microseconds to restore. The row stays in
`signoff/pending`.
